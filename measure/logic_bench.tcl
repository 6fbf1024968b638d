# results of the logic bench decks: one "name = number" a line, written by ngspice print

source [file join [file dirname [file normalize [info script]]] trace.tcl]

namespace eval logic_bench {
    variable clock 100e-9
    variable window 5.0e-6
    variable short_window 0.8e-6
    variable early 0.75e-6
    variable time_tolerance 1e-9
    variable end_tolerance 0.2e-3
    variable vstart_resistance 100.0
    variable steps 100
}

proc logic_bench::read_results {path} {
    set results [dict create]
    foreach {number name value} [trace::named_values $path "results file"] {
        dict lappend results $name $value
    }
    if {[dict size $results] == 0} {
        error "results file $path is empty"
    }
    return $results
}

proc logic_bench::single {results name} {
    if {![dict exists $results $name]} {
        error "no value of $name"
    }
    set values [dict get $results $name]
    if {[llength $values] != 1} {
        error "$name printed [llength $values] times"
    }
    return [lindex $values 0]
}

proc logic_bench::values {results name} {
    if {[dict exists $results $name]} {
        return [dict get $results $name]
    }
    return {}
}

# edge times, checked against the count that the deck printed beside them
proc logic_bench::edges {results name} {
    # the deck counts as a mean times a length, so the count may miss a whole number by rounding
    set count [single $results ${name}_count]
    if {abs($count - round($count)) > 1e-6} {
        error "${name}_count $count is not a whole number"
    }
    set times [values $results $name]
    if {[llength $times] != round($count)} {
        error "$name: [llength $times] edges printed, count says [expr {round($count)}]"
    }
    return [lsort -real $times]
}

# ramp voltage 5.0 us and 0.75 us after each release, printed beside its release, as sorted
# {release end early} triples
proc logic_bench::ramp_ends {results} {
    edges $results ramp_rst_fall
    set releases [values $results ramp_rst_fall]
    set ends [values $results ramp_end]
    set earlies [values $results ramp_early]
    if {[llength $ends] != [llength $releases]} {
        error "[llength $ends] ramp ends printed for [llength $releases] releases"
    }
    if {[llength $earlies] != [llength $releases]} {
        error "[llength $earlies] early ramp levels printed for [llength $releases] releases"
    }
    set triples {}
    foreach release $releases end $ends early $earlies {
        lappend triples [list $release $end $early]
    }
    return [lsort -real -index 0 $triples]
}

proc logic_bench::count_between {times from to} {
    set count 0
    foreach time $times {
        if {$time >= $from && $time < $to} {
            incr count
        }
    }
    return $count
}

proc logic_bench::latest_before {times limit} {
    set latest {}
    foreach time $times {
        if {$time < $limit} {
            set latest $time
        }
    }
    return $latest
}

proc logic_bench::first_after {times limit} {
    foreach time $times {
        if {$time > $limit} {
            return $time
        }
    }
    return {}
}

proc logic_bench::nearest {times target} {
    set best {}
    foreach time $times {
        if {$best eq "" || abs($time - $target) < abs($best - $target)} {
            set best $time
        }
    }
    return $best
}

# the first ramps released after a time, as {release end early} triples
proc logic_bench::ramps_after {ends after count} {
    set found {}
    foreach triple $ends {
        if {[lindex $triple 0] > $after && [llength $found] < $count} {
            lappend found $triple
        }
    }
    return $found
}

# whether ramp_rst is high at a time, from its sorted edges and high before the first
proc logic_bench::reset_high {rises falls time} {
    set rise [latest_before $rises $time]
    set fall [latest_before $falls $time]
    expr {$fall eq "" || ($rise ne "" && $rise > $fall)}
}

# whether a time lies at the start of one of the case's rst_n pulses
proc logic_bench::at_reset {expect time} {
    variable time_tolerance
    foreach low [dict get [dict merge {resets {}} $expect] resets] {
        if {abs($time - [lindex $low 0]) <= $time_tolerance} {
            return 1
        }
    }
    return 0
}

proc logic_bench::in_us {time} {
    format %.4f [expr {$time * 1e6}]
}

# failures of one case against its expectation, an empty list when it passes
proc logic_bench::judge {results expect} {
    variable clock
    variable window
    variable time_tolerance
    variable end_tolerance
    variable short_window

    set failures {}
    set stop [single $results stop_time]
    if {$stop < [dict get $expect stop] - $time_tolerance} {
        lappend failures "simulation stopped at [in_us $stop] us"
    }

    foreach node {ramp_rst sense strobe done window gain0 gain1} {
        foreach direction {rise fall} {
            set edge(${node}_$direction) [edges $results ${node}_$direction]
        }
    }
    set ends [ramp_ends $results]

    # every search ramp: window, sense lead, strobe width
    foreach rise $edge(strobe_rise) {
        set release [latest_before $edge(ramp_rst_fall) $rise]
        if {$release eq ""} {
            lappend failures "strobe at [in_us $rise] us without a release before it"
        } elseif {abs($rise - $release - $window) > $time_tolerance} {
            lappend failures "strobe at [in_us $rise] us ends a window of [in_us [expr {$rise - $release}]] us"
        }
        set sense [latest_before $edge(sense_rise) $rise]
        if {$sense eq "" || abs($rise - $sense - 2 * $clock) > $time_tolerance} {
            lappend failures "sense did not rise 2 clocks before the strobe at [in_us $rise] us"
        }
        set fall [first_after $edge(strobe_fall) $rise]
        if {$fall eq "" || abs($fall - $rise - $clock) > $time_tolerance} {
            lappend failures "strobe at [in_us $rise] us is not one clock long"
        }
    }

    # reset never starts while the strobe is high
    foreach reset $edge(ramp_rst_rise) {
        set rise [latest_before $edge(strobe_rise) $reset]
        if {$rise eq ""} {
            continue
        }
        set fall [first_after $edge(strobe_fall) $rise]
        if {$fall eq "" || $fall > $reset + $time_tolerance} {
            lappend failures "ramp_rst rose at [in_us $reset] us while strobe was high"
        }
    }

    # done rises one clock after the last strobe of its search
    foreach rise $edge(done_rise) {
        set fall [latest_before $edge(strobe_fall) $rise]
        if {$fall eq "" || abs($rise - $fall - $clock) > $time_tolerance} {
            lappend failures "done rose at [in_us $rise] us, not one clock after a search ramp"
        }
    }

    # counting windows: opened at a release, closed after 50 clocks, 8 on a reset-phase ramp, or by rst_n
    foreach rise $edge(window_rise) {
        set release [nearest $edge(ramp_rst_fall) $rise]
        if {$release eq "" || abs($release - $rise) > $time_tolerance} {
            lappend failures "window rose at [in_us $rise] us away from a release"
        }
        set fall [first_after $edge(window_fall) $rise]
        if {$fall eq ""} {
            lappend failures "window from [in_us $rise] us never closes"
            continue
        }
        if {[at_reset $expect $fall]} {
            continue
        }
        set length [expr {$fall - $rise}]
        if {abs($length - $short_window) <= $time_tolerance} {
            set lag 0.0
        } elseif {abs($length - $window) <= $time_tolerance} {
            set lag $clock
        } else {
            lappend failures "window from [in_us $rise] us lasts [in_us $length] us"
            continue
        }
        set reset [first_after $edge(ramp_rst_rise) [expr {$fall - $time_tolerance}]]
        if {$reset eq "" || abs($reset - $fall - $lag) > $time_tolerance} {
            lappend failures "window closing at [in_us $fall] us is not followed by a reset [in_us $lag] us later"
        }
    }
    foreach rise $edge(strobe_rise) {
        set release [latest_before $edge(ramp_rst_fall) $rise]
        if {$release ne "" && [count_between $edge(window_rise) [expr {$release - $time_tolerance}] $rise] != 0} {
            lappend failures "window open on the decided ramp released at [in_us $release] us"
        }
    }

    # the gain moves only while the ramp is held in reset, or when rst_n clears it
    set changes [concat $edge(gain0_rise) $edge(gain0_fall) $edge(gain1_rise) $edge(gain1_fall)]
    foreach change [lsort -real $changes] {
        set before [reset_high $edge(ramp_rst_rise) $edge(ramp_rst_fall) [expr {$change - $time_tolerance}]]
        set after [reset_high $edge(ramp_rst_rise) $edge(ramp_rst_fall) [expr {$change + $time_tolerance}]]
        if {!($before && $after) && ![at_reset $expect $change]} {
            lappend failures "gain changed at [in_us $change] us outside reset"
        }
    }

    foreach count [dict get [dict merge {counts {}} $expect] counts] {
        lassign $count name from to expected
        set found [count_between $edge($name) $from $to]
        if {$found != $expected} {
            lappend failures "$found $name edges from [in_us $from] to [in_us $to] us, expected $expected"
        }
    }

    set index 0
    foreach sample [dict get [dict merge {samples {}} $expect] samples] {
        incr index
        set undefined [single $results undefined_at_$index]
        if {$undefined != 0} {
            set time [in_us [dict get $sample time]]
            lappend failures "[expr {int(round($undefined))}] logic outputs undefined at $time us"
        }
        dict for {name expected} $sample {
            if {$name eq "time"} {
                continue
            }
            set found [single $results ${name}_at_$index]
            if {abs($found - $expected) > 1e-6} {
                set time [in_us [dict get $sample time]]
                lappend failures "$name [expr {int(round($found))}] at $time us, expected $expected"
            }
        }
    }

    # imaging ramps: one release of 51 clocks, a window of 50, no sense or strobe, and the model's end voltage
    foreach imaging [dict get [dict merge {imaging {}} $expect] imaging] {
        set after [dict get $imaging after]
        lassign [lindex [ramps_after $ends $after 1] 0] release end
        if {$release eq ""} {
            lappend failures "no imaging ramp after [in_us $after] us"
            continue
        }
        lappend failures {*}[window_failures $edge(window_rise) $edge(window_fall) $release $window "imaging ramp"]
        set reset [first_after $edge(ramp_rst_rise) $release]
        if {$reset eq ""} {
            lappend failures "imaging ramp at [in_us $release] us is never reset"
            set reset $stop
        } elseif {abs($reset - $release - $window - $clock) > $time_tolerance} {
            set length [in_us [expr {$reset - $release}]]
            lappend failures "imaging ramp at [in_us $release] us is released for $length us"
        }
        set edges [count_between [concat $edge(sense_rise) $edge(strobe_rise)] $after $reset]
        if {$edges != 0} {
            lappend failures "$edges sense or strobe edges in the imaging ramp at [in_us $release] us"
        }
        set expected [dict get $imaging end]
        if {abs($end - $expected) > $end_tolerance} {
            lappend failures [format "imaging ramp ends at %.4f V, the model says %.4f V" $end $expected]
        }
    }

    # CDS pairs: reset-phase ramp of 8 clocks, a reset of 5, a full ramp of 51, windows of 8 and 50 clocks,
    # no sense or strobe, and the model's levels 0.75 us into both ramps and at the full ramp's end
    foreach pair [dict get [dict merge {pairs {}} $expect] pairs] {
        set after [dict get $pair after]
        set ramps [ramps_after $ends $after 2]
        if {[llength $ramps] != 2} {
            lappend failures "no CDS pair after [in_us $after] us"
            continue
        }
        lassign $ramps short full
        lassign $short short_release -> short_early
        lassign $full full_release full_end full_early
        set short_reset [first_after $edge(ramp_rst_rise) $short_release]
        set full_reset [first_after $edge(ramp_rst_rise) $full_release]
        foreach {name from to length} [list "reset-phase ramp" $short_release $short_reset [expr {8 * $clock}] \
                                            "second reset" $short_reset $full_release [expr {5 * $clock}] \
                                            "full ramp" $full_release $full_reset [expr {51 * $clock}]] {
            if {$to eq "" || abs($to - $from - $length) > $time_tolerance} {
                set found [expr {$to eq "" ? "unended" : "[in_us [expr {$to - $from}]] us"}]
                lappend failures "$name of the CDS pair at [in_us $after] us lasts $found"
            }
        }
        if {$full_reset eq ""} {
            set full_reset $stop
        }
        lappend failures {*}[window_failures $edge(window_rise) $edge(window_fall) $short_release $short_window \
            "reset-phase ramp"]
        lappend failures {*}[window_failures $edge(window_rise) $edge(window_fall) $full_release $window \
            "full ramp"]
        set edges [count_between [concat $edge(sense_rise) $edge(strobe_rise)] $after $full_reset]
        if {$edges != 0} {
            lappend failures "$edges sense or strobe edges in the CDS pair at [in_us $after] us"
        }
        foreach {name found expected} [list "reset-phase ramp at 0.75 us" $short_early [dict get $pair early] \
                                            "full ramp at 0.75 us" $full_early [dict get $pair early] \
                                            "full ramp at 5.0 us" $full_end [dict get $pair end]] {
            if {abs($found - $expected) > $end_tolerance} {
                lappend failures [format "%s of the CDS pair reads %.4f V, the model says %.4f V" \
                    $name $found $expected]
            }
        }
    }
    return $failures
}

# a window that must open at a release and close a length later
proc logic_bench::window_failures {rises falls release length name} {
    variable time_tolerance
    set rise [nearest $rises $release]
    if {$rise eq "" || abs($rise - $release) > $time_tolerance} {
        return [list "no window opens with the $name released at [in_us $release] us"]
    }
    set fall [first_after $falls $rise]
    if {$fall eq "" || abs($fall - $rise - $length) > $time_tolerance} {
        set found [expr {$fall eq "" ? "never closes" : "closes after [in_us [expr {$fall - $rise}]] us"}]
        return [list "window of the $name released at [in_us $release] us $found"]
    }
    return {}
}

# model parameters and their defaults, from the Verilog-A source
proc logic_bench::model_defaults {path} {
    if {![file readable $path]} {
        error "model source $path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set defaults [dict create]
    foreach {-> name value} [regexp -all -inline {parameter\s+real\s+(\w+)\s*=\s*([-+0-9.eE]+)} $text] {
        dict set defaults $name [expr {double($value)}]
    }
    foreach name {i0 a b0 b1 b2 b3 b4 b5 b6 share_x2 share_x4 lambda0 lambda1 v_mid knee0 knee1 knee_width0
                  knee_width1 supply_gain0 supply_gain1 vdd_nominal c_ramp c_slope c_curve reset_resistance
                  reset_off release_step threshold} {
        if {![dict exists $defaults $name]} {
            error "model source $path has no parameter $name"
        }
    }
    return $defaults
}

proc logic_bench::limexp {x} {
    if {$x < 80.0} {
        return [expr {exp($x)}]
    }
    return [expr {exp(80.0) * (1.0 + $x - 80.0)}]
}

# output current at a gain setting as a fraction of the x1 current, setting 3 being x4
proc logic_bench::gain_share {parameters setting} {
    switch -- $setting {
        0 {return 1.0}
        1 {return [dict get $parameters share_x2]}
        2 - 3 {return [dict get $parameters share_x4]}
    }
    error "$setting is not a gain setting"
}

# charging current of the model at ramp voltage v, the knee being where it has fallen 1 %
proc logic_bench::model_current {parameters code vdd v {setting 0}} {
    set share [gain_share $parameters $setting]
    dict with parameters {}
    set fraction [expr {$code / 128.0}]
    set weight $a
    for {set bit 0} {$bit < 7} {incr bit} {
        if {($code >> $bit) & 1} {
            set weight [expr {$weight + [set b$bit] / 128.0}]
        }
    }
    set lambda [expr {$lambda0 + $lambda1 * $fraction}]
    set knee [expr {$knee0 + $knee1 * $fraction}]
    set width [expr {$knee_width0 + $knee_width1 * $fraction}]
    set gain [expr {$supply_gain0 + $supply_gain1 * $fraction}]
    set drive [expr {$i0 * $weight * (1.0 + $gain * ($vdd - $vdd_nominal))}]
    set shape [expr {1.0 + [limexp [expr {($v - $knee) / $width}]] / 99.0}]
    return [expr {$drive * (1.0 - $lambda * ($v - $v_mid)) / $shape * $share}]
}

proc logic_bench::model_capacitance {parameters v} {
    dict with parameters {}
    set swing [expr {$v - $v_mid}]
    return [expr {$c_ramp + $c_slope * $swing + $c_curve * $swing * $swing}]
}

# level held in reset, with the current flowing out through the switch and the vstart source
proc logic_bench::model_start {parameters code vdd vstart {setting 0}} {
    variable vstart_resistance
    set switch [expr {1.0 / [dict get $parameters reset_resistance] + [dict get $parameters reset_off]}]
    set resistance [expr {$vstart_resistance + 1.0 / $switch}]
    set level $vstart
    for {set i 0} {$i < 20} {incr i} {
        set current [model_current $parameters $code $vdd $level $setting]
        set level [expr {$vstart + $current * $resistance}]
    }
    return $level
}

# ramp voltage a time after release, integrated with fixed-step Runge-Kutta
proc logic_bench::model_end {parameters code vdd vstart {time 5.0e-6} {setting 0}} {
    variable steps
    set leak [dict get $parameters reset_off]
    set v [expr {[model_start $parameters $code $vdd $vstart $setting] - [dict get $parameters release_step]}]
    set h [expr {$time / $steps}]
    for {set i 0} {$i < $steps} {incr i} {
        set k {}
        foreach {fraction previous} {0.0 0 0.5 0 0.5 1 1.0 2} {
            set point [expr {$fraction == 0.0 ? $v : $v + $fraction * $h * [lindex $k $previous]}]
            set current [model_current $parameters $code $vdd $point $setting]
            set capacitance [model_capacitance $parameters $point]
            lappend k [expr {($current - $leak * ($point - $vstart)) / $capacitance}]
        }
        lassign $k k1 k2 k3 k4
        set v [expr {$v + $h * ($k1 + 2.0 * $k2 + 2.0 * $k3 + $k4) / 6.0}]
    }
    return $v
}

# the code a search must end at, as {code range_error margin}: the largest code whose ramp ends
# below vref + threshold, or 0 or 127 when no decision changes, and the distance from the threshold
# of the nearer of the two ends around it
proc logic_bench::known_code {parameters vdd vstart vref} {
    set level [expr {$vref + [dict get $parameters threshold]}]
    set ends {}
    for {set code 0} {$code < 128} {incr code} {
        set end [model_end $parameters $code $vdd $vstart]
        if {$code > 0 && $end <= [lindex $ends end]} {
            error "model ramp end does not rise from code [expr {$code - 1}] to $code"
        }
        lappend ends $end
    }
    set below -1
    foreach end $ends {
        if {$end < $level} {
            incr below
        }
    }
    if {$below < 0} {
        return [list 0 1 [expr {[lindex $ends 0] - $level}]]
    }
    if {$below == 127} {
        return [list 127 1 [expr {$level - [lindex $ends 127]}]]
    }
    set margin [expr {min($level - [lindex $ends $below], [lindex $ends $below+1] - $level)}]
    return [list $below 0 $margin]
}

# the check of a code, as {check_pass below above low high margin}: trial codes c - 1 and c + 2 held
# inside the range, each decision high when its ramp ends above vref + threshold, a pass for a low
# then a high decision at a code from 1 to 125, and the distance of the nearer trial end from the threshold
proc logic_bench::known_check {parameters code vdd vstart vref} {
    if {![string is integer -strict $code] || $code < 0 || $code > 127} {
        error "$code is not a trim code"
    }
    set level [expr {$vref + [dict get $parameters threshold]}]
    set below [expr {max($code - 1, 0)}]
    set above [expr {min($code + 2, 127)}]
    set below_end [model_end $parameters $below $vdd $vstart]
    set above_end [model_end $parameters $above $vdd $vstart]
    set low [expr {$below_end > $level}]
    set high [expr {$above_end > $level}]
    set pass [expr {!$low && $high && $code >= 1 && $code <= 125}]
    set margin [expr {min(abs($below_end - $level), abs($above_end - $level))}]
    return [list $pass $below $above $low $high $margin]
}
