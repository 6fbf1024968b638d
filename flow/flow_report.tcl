package require json

namespace eval flow_report {}

proc flow_report::number {text what} {
    if {![string is double -strict $text]} {
        error "$what is not a number: $text"
    }
    set value [expr {double($text)}]

    # the timer reports an unconstrained slack as 1e30
    if {$value != $value || abs($value) >= 1e20} {
        error "$what is out of range: $text"
    }
    return $value
}

proc flow_report::count {text what} {
    if {![regexp {^[0-9]+$} $text]} {
        error "$what is not a count: $text"
    }
    return [scan $text %d]
}

proc flow_report::read_text {path} {
    if {[catch {open $path r} channel]} {
        error "cannot read $path"
    }
    set text [read $channel]
    close $channel
    return $text
}

proc flow_report::read_metrics {path} {
    set text [string trim [read_text $path]]
    if {[string index $text 0] ne "\{" || [catch {json::json2dict $text} metrics]} {
        error "$path holds no metric table"
    }
    return $metrics
}

proc flow_report::metric {metrics key} {
    if {![dict exists $metrics $key]} {
        error "metric $key missing"
    }
    return [dict get $metrics $key]
}

proc flow_report::read_corner_slack {path corners} {
    set slack [dict create]
    foreach line [split [read_text $path] "\n"] {
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {![regexp {^slack (\S+) (setup|hold) (\S+)$} $line -> corner kind value]} {
            error "unparsed line in $path: $line"
        }
        if {$corner ni $corners} {
            error "unknown corner $corner in $path"
        }
        if {[dict exists $slack $corner $kind]} {
            error "$kind slack of corner $corner given twice in $path"
        }
        dict set slack $corner $kind [number $value "$kind slack of corner $corner"]
    }

    foreach corner $corners {
        foreach kind {setup hold} {
            if {![dict exists $slack $corner $kind]} {
                error "no $kind slack of corner $corner in $path"
            }
        }
    }
    return $slack
}

proc flow_report::worst {slack kind} {
    set worst ""
    dict for {corner values} $slack {
        set value [dict get $values $kind]
        if {$worst eq "" || $value < $worst} {
            set worst $value
        }
    }
    return $worst
}

# figures of a finished run, as a list of names and values
proc flow_report::figures {route_metrics final_metrics corner_report corners} {
    set route [read_metrics $route_metrics]
    set final [read_metrics $final_metrics]
    set slack [read_corner_slack $corner_report $corners]
    set figures {}

    # slack
    # the corner report is written to 0.1 ps and must agree with the flow's own worst slack to 1 ps
    foreach kind {setup hold} {
        set worst [worst $slack $kind]
        set key finish__timing__${kind}__ws
        set flow_worst [number [metric $final $key] $key]
        if {abs($worst - $flow_worst) > 0.001} {
            error "worst $kind slack $worst of $corner_report differs from $key $flow_worst"
        }
        lappend figures ${kind}_slack_ns [format %.4f $worst]
        foreach corner $corners {
            lappend figures ${kind}_slack_${corner}_ns [format %.4f [dict get $slack $corner $kind]]
        }
    }

    # violations
    # a limit figure of 0 means that nothing set that limit, and its count would then be empty
    foreach kind {slew cap fanout} {
        set key finish__timing__drv__max_${kind}_limit
        if {[number [metric $final $key] $key] == 0} {
            error "no max $kind limit was set ($key is 0)"
        }
    }
    set parts {}
    foreach {name key} {
        route_drc_violations detailedroute__route__drc_errors
        antenna_violations detailedroute__antenna__violating__nets
    } {
        lappend parts $name [count [metric $route $key] $key]
    }
    foreach {name key} {
        slew_violations finish__timing__drv__max_slew
        capacitance_violations finish__timing__drv__max_cap
        fanout_violations finish__timing__drv__max_fanout
    } {
        lappend parts $name [count [metric $final $key] $key]
    }
    set total 0
    foreach {name value} $parts {
        incr total $value
    }
    lappend figures violations $total {*}$parts

    # cells without fill and taps
    set cells 0
    set area 0.0
    set classes 0
    set prefix finish__design__instance__count__class:
    dict for {key value} $final {
        if {![string match $prefix* $key]} {
            continue
        }
        set class [string range $key [string length $prefix] end]
        incr classes
        if {[regexp {fill|tap|decap} $class]} {
            continue
        }
        set area_key finish__design__instance__area__class:$class
        incr cells [count $value $key]
        set area [expr {$area + [number [metric $final $area_key] $area_key]}]
    }
    if {$classes == 0} {
        error "no cell classes in $final_metrics"
    }
    lappend figures cell_count $cells area_um2 [format %.2f $area]

    return $figures
}
