# fit of the ramp model's parameters to transistor characterisation
# currents in amperes against the ramp voltage, traces as measure/trace.tcl reads them

namespace eval modelfit {
    variable i0 1.8e-6
    variable v_mid 0.75
    variable window 5.0e-6
    # a knee point counts once the current has fallen this far below the straight line
    variable knee_floor 1e-3
}

proc modelfit::linear {xs ys} {
    set count [llength $xs]
    if {$count != [llength $ys]} {
        error "linear fit: [llength $xs] abscissae against [llength $ys] values"
    }
    if {$count < 2} {
        error "linear fit: $count points, at least 2 needed"
    }
    set sx 0.0
    set sy 0.0
    foreach x $xs y $ys {
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
    }
    set mx [expr {$sx / $count}]
    set my [expr {$sy / $count}]
    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $ys {
        set sxx [expr {$sxx + ($x - $mx) ** 2}]
        set sxy [expr {$sxy + ($x - $mx) * ($y - $my)}]
    }
    if {$sxx <= 0.0} {
        error "linear fit: every abscissa is $mx"
    }
    set slope [expr {$sxy / $sxx}]
    return [list $slope [expr {$my - $slope * $mx}]]
}

# sweep of current against ramp voltage, as ngspice wrdata writes a dc sweep
proc modelfit::read_sweep {path} {
    set points [trace::read $path]
    foreach point $points {
        if {[lindex $point 1] <= 0.0} {
            error "$path: current [lindex $point 1] A at [lindex $point 0] V does not flow into the ramp"
        }
    }
    return $points
}

# relative slope of the current from low to high, about v_mid
proc modelfit::conductance {points {low 0.35} {high 1.15}} {
    variable v_mid
    set xs {}
    set ys {}
    foreach point $points {
        lassign $point voltage current
        if {$voltage >= $low - 1e-9 && $voltage <= $high + 1e-9} {
            lappend xs $voltage
            lappend ys $current
        }
    }
    lassign [linear $xs $ys] slope intercept
    set middle [expr {$intercept + $slope * $v_mid}]
    return [list $middle [expr {-$slope / $middle}]]
}

# knee of one code: the current over its straight line is 1 / (1 + exp((V - knee) / width))
proc modelfit::knee {points middle lambda} {
    variable v_mid
    variable knee_floor
    set xs {}
    set ys {}
    foreach point $points {
        lassign $point voltage current
        set ratio [expr {$current / ($middle * (1.0 - $lambda * ($voltage - $v_mid)))}]
        if {$ratio < 1.0 - $knee_floor && $ratio > 0.02} {
            lappend xs $voltage
            lappend ys [expr {log(1.0 / $ratio - 1.0)}]
        }
    }
    if {[llength $xs] < 2} {
        return {}
    }
    lassign [linear $xs $ys] slope intercept
    if {$slope <= 0.0} {
        error "knee fit: the current does not fall faster with the ramp voltage"
    }
    set width [expr {1.0 / $slope}]
    return [list [expr {-$intercept * $width}] $width]
}

# sweeps, low_supply, high_supply: dicts of code to points at the nominal supply and at its two ends
proc modelfit::current_path {sweeps low_supply high_supply supply_step} {
    variable i0
    variable v_mid
    if {[dict size $sweeps] < 2} {
        error "current fit: [dict size $sweeps] codes, at least 2 needed"
    }

    # trim law and output conductance
    set fractions {}
    set middles {}
    set lambdas {}
    dict for {code points} $sweeps {
        lassign [conductance $points] middle lambda
        lappend fractions [expr {$code / 128.0}]
        lappend middles [expr {$middle / $i0}]
        lappend lambdas $lambda
        dict set fit middle $code $middle
    }
    lassign [linear $fractions $middles] b a
    lassign [linear $fractions $lambdas] lambda1 lambda0
    dict set fit a $a
    dict set fit b $b
    dict set fit lambda0 $lambda0
    dict set fit lambda1 $lambda1

    # knee, where a code shows one
    set knee_fractions {}
    set knees {}
    set widths {}
    dict for {code points} $sweeps {
        set fraction [expr {$code / 128.0}]
        set found [knee $points [dict get $fit middle $code] [expr {$lambda0 + $lambda1 * $fraction}]]
        if {[llength $found] == 2} {
            lappend knee_fractions $fraction
            lappend knees [lindex $found 0]
            lappend widths [lindex $found 1]
        }
    }
    if {[llength $knees] == 0} {
        error "knee fit: no code falls off its line inside the sweep"
    }
    if {[llength $knees] == 1} {
        dict set fit knee0 [lindex $knees 0]
        dict set fit knee1 0.0
    } else {
        lassign [linear $knee_fractions $knees] knee1 knee0
        dict set fit knee0 $knee0
        dict set fit knee1 $knee1
    }
    set width_sum 0.0
    foreach width $widths {
        set width_sum [expr {$width_sum + $width}]
    }
    dict set fit knee_width [expr {$width_sum / [llength $widths]}]

    # supply sensitivity, the mean over the codes
    set gains {}
    dict for {code points} $sweeps {
        if {![dict exists $low_supply $code] || ![dict exists $high_supply $code]} {
            error "supply fit: code $code lacks a sweep at one end of the supply"
        }
        set low_current [lindex [conductance [dict get $low_supply $code]] 0]
        set high_current [lindex [conductance [dict get $high_supply $code]] 0]
        lappend gains [expr {($high_current - $low_current) / ($supply_step * [dict get $fit middle $code])}]
    }
    dict set fit supply_gain [expr {[tcl::mathop::+ {*}$gains] / [llength $gains]}]
    return $fit
}

proc modelfit::law_current {fit code} {
    variable i0
    return [expr {$i0 * ([dict get $fit a] + [dict get $fit b] * $code / 128.0)}]
}

# first time a trace falls through level, interpolated
proc modelfit::falling {points level} {
    set mirrored {}
    foreach point $points {
        lappend mirrored [list [lindex $point 0] [expr {-[lindex $point 1]}]]
    }
    return [trace::crossing $mirrored [expr {-$level}]]
}

# ramp node from an imaging ramp at code: capacitance from the slope, start level where the line meets release
proc modelfit::ramp_node {fit code ramp release {low 0.35} {high 1.15}} {
    set times {}
    set values {}
    foreach point $ramp {
        lassign $point time value
        if {$time > $release && $value >= $low && $value <= $high} {
            lappend times $time
            lappend values $value
        }
    }
    if {[llength $times] < 10} {
        error "ramp fit: [llength $times] points between $low and $high V after release"
    }
    lassign [linear $times $values] slope intercept
    if {$slope <= 0.0} {
        error "ramp fit: the ramp does not rise"
    }
    set current [law_current $fit $code]
    dict set fit c_ramp [expr {$current / $slope}]
    dict set fit start [expr {$intercept + $slope * $release}]
    return $fit
}

# largest code whose ramp, by the trim law, still ends below target
proc modelfit::trimmed_code {fit target} {
    variable i0
    variable window
    set charge [expr {($target - [dict get $fit start]) * [dict get $fit c_ramp] / ($i0 * $window)}]
    set code [expr {int(floor(128.0 * ($charge - [dict get $fit a]) / [dict get $fit b]))}]
    return [expr {max(0, min(127, $code))}]
}

proc modelfit::end_delta {transistor model} {
    if {[dict size $transistor] == 0} {
        error "end delta: no transistor ramp"
    }
    set worst 0.0
    dict for {code volts} $transistor {
        if {![dict exists $model $code]} {
            error "end delta: no model ramp at code $code"
        }
        set worst [expr {max($worst, abs($volts - [dict get $model $code]))}]
    }
    return $worst
}

# parameter file of the model bench, one "name value" a line
proc modelfit::read_parameters {path} {
    set fit {}
    foreach {number line} [trace::lines $path "parameter file"] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2 || ![trace::finite [lindex $fields 1]]} {
            error "$path line $number: expected a name and a number, got \"$line\""
        }
        dict set fit {*}$fields
    }
    foreach key {a b lambda0 lambda1 knee0 knee1 knee_width supply_gain c_ramp start vdd_nominal} {
        if {![dict exists $fit $key]} {
            error "$path: no $key"
        }
    }
    return $fit
}

# instance parameters of the Verilog-A model for a fit, with the start level over vstart
proc modelfit::instance_parameters {fit vdd vstart} {
    set parameters {}
    foreach key {a b lambda0 lambda1 knee0 knee1 knee_width supply_gain c_ramp} {
        lappend parameters "$key=[dict get $fit $key]"
    }
    lappend parameters "vdd_nominal=$vdd" "start_offset=[expr {[dict get $fit start] - $vstart}]"
    return [join $parameters " "]
}
