# fit of the ramp model's parameters to block simulations of the transistors
# currents in amperes, voltages in volts, traces as measure/trace.tcl reads them

namespace eval modelfit {
    variable v_mid 0.75
    variable window 5.0e-6
    variable bits 7

    # i0 scales the law so that the bit weights add up to the nominal span, 0.48 x 127 / 128
    variable span 0.47625

    # the model's knee is where the current has fallen this far below its line (99 in the model)
    variable knee_drop 0.01

    # points that have fallen this far below the line, and no further, place the knee
    variable fall_low 1e-4
    variable fall_high 0.05
    variable fall_points 4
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

# "name = number" lines, as ngspice print writes them
proc modelfit::read_values {path} {
    set values [dict create]
    foreach {number name value} [trace::named_values $path "value file"] {
        if {[dict exists $values $name]} {
            error "$path line $number: $name is given twice"
        }
        dict set values $name $value
    }
    return $values
}

proc modelfit::value {values name} {
    if {![dict exists $values $name]} {
        error "no value of $name"
    }
    return [dict get $values $name]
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

# trim law from the currents of codes 0, 2^k and 127 at one ramp voltage
proc modelfit::trim_law {currents} {
    variable bits
    variable span
    set codes [list 0 [expr {(1 << $bits) - 1}]]
    for {set bit 0} {$bit < $bits} {incr bit} {
        lappend codes [expr {1 << $bit}]
    }
    foreach code $codes {
        if {![dict exists $currents $code]} {
            error "trim law: no current at code $code"
        }
        if {[dict get $currents $code] <= 0.0} {
            error "trim law: current [dict get $currents $code] A at code $code does not flow into the ramp"
        }
    }

    set zero [dict get $currents 0]
    set full [dict get $currents [expr {(1 << $bits) - 1}]]
    if {$full <= $zero} {
        error "trim law: code [expr {(1 << $bits) - 1}] carries no more current than code 0"
    }
    set i0 [expr {($full - $zero) / $span}]
    set fit [dict create i0 $i0 a [expr {$zero / $i0}]]
    set sum $zero
    for {set bit 0} {$bit < $bits} {incr bit} {
        set step [expr {[dict get $currents [expr {1 << $bit}]] - $zero}]
        dict set fit b$bit [expr {128.0 * $step / $i0}]
        set sum [expr {$sum + $step}]
    }

    # the bits add up to code 127 only as far as the DAC's output level leaves each sink alone
    dict set fit superposition [expr {$full - $sum}]
    return $fit
}

# output current at x2 and x4 as a share of x1, from one code; a share far from a half or a
# quarter means the gain pins or the segments are wrong
proc modelfit::gain_shares {x1 x2 x4} {
    set shares {}
    foreach {name current nominal} [list share_x2 $x2 0.5 share_x4 $x4 0.25] {
        if {![string is double -strict $current] || ![string is double -strict $x1] || $x1 == 0} {
            error "gain shares: bad current $current against $x1"
        }
        set share [expr {double($current) / $x1}]
        if {$share != $share || abs($share / $nominal - 1) > 0.2} {
            error [format "gain shares: %s is %.4f, not near %.2f" $name $share $nominal]
        }
        dict set shares $name $share
    }
    return $shares
}

proc modelfit::law_current {fit code} {
    variable bits
    set weight [dict get $fit a]
    for {set bit 0} {$bit < $bits} {incr bit} {
        if {($code >> $bit) & 1} {
            set weight [expr {$weight + [dict get $fit b$bit] / 128.0}]
        }
    }
    return [expr {[dict get $fit i0] * $weight}]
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

# knee of one code, as {knee width}: the current over its line falls as 1 / (1 + exp((V - centre) / width)),
# and the knee is where that fall reaches knee_drop
# the knee must lie inside the sweep and below the supply, because a knee placed by extrapolation
# can land anywhere (2.3 V under one fault).
proc modelfit::knee {points middle lambda supply} {
    variable v_mid
    variable knee_drop
    variable fall_low
    variable fall_high
    variable fall_points
    set xs {}
    set ys {}
    set deepest 0.0
    foreach point $points {
        lassign $point voltage current
        set ratio [expr {$current / ($middle * (1.0 - $lambda * ($voltage - $v_mid)))}]
        set deepest [expr {max($deepest, 1.0 - $ratio)}]
        if {1.0 - $ratio >= $fall_low && 1.0 - $ratio <= $fall_high} {
            lappend xs $voltage
            lappend ys [expr {log(1.0 / $ratio - 1.0)}]
        }
    }
    set top [lindex $points end 0]
    if {[llength $xs] < $fall_points} {
        error [format "knee fit: %d points fall by %g to %g below the line up to %.3f V, at least %d needed" \
            [llength $xs] $fall_low $fall_high $top $fall_points]
    }
    if {$deepest < $knee_drop} {
        error [format "knee fit: the current falls only %.3g %% below its line up to %.3f V" \
            [expr {100.0 * $deepest}] $top]
    }
    lassign [linear $xs $ys] slope intercept
    if {$slope <= 0.0} {
        error "knee fit: the current does not fall faster with the ramp voltage"
    }
    set width [expr {1.0 / $slope}]
    set knee [expr {-$intercept * $width + $width * log($knee_drop / (1.0 - $knee_drop))}]
    if {$knee < [lindex $points 0 0] || $knee > $top || $knee >= $supply} {
        error [format "knee fit: knee at %.3f V lies outside the sweep from %.3f to %.3f V or above the supply" \
            $knee [lindex $points 0 0] $top]
    }
    return [list $knee $width]
}

proc modelfit::knee_factor {voltage knee width} {
    variable knee_drop
    return [expr {1.0 / (1.0 + exp(($voltage - $knee) / $width) * $knee_drop / (1.0 - $knee_drop))}]
}

# conductance and knee of one code, as {lambda knee width}
# the knee's tail bends the line below 1.15 V by some 1e-5 of the current, about a tenth of lambda's
# share at ff_hot, so the line is fitted again with the knee divided out.
proc modelfit::code_path {points supply} {
    set line $points
    for {set pass 0} {$pass < 4} {incr pass} {
        lassign [conductance $line] middle lambda
        lassign [knee $points $middle $lambda $supply] knee width
        set line {}
        foreach point $points {
            lassign $point voltage current
            lappend line [list $voltage [expr {$current / [knee_factor $voltage $knee $width]}]]
        }
    }
    return [list $lambda $knee $width]
}

# output conductance and knee from sweeps at codes 0, 64 and 127, each a line in the code
proc modelfit::output_path {sweeps supply} {
    if {[dict size $sweeps] < 2} {
        error "output fit: [dict size $sweeps] codes, at least 2 needed"
    }
    set fractions {}
    set lambdas {}
    set knees {}
    set widths {}
    dict for {code points} $sweeps {
        lassign [code_path $points $supply] lambda knee width
        lappend fractions [expr {$code / 128.0}]
        lappend lambdas $lambda
        lappend knees $knee
        lappend widths $width
    }
    lassign [linear $fractions $lambdas] lambda1 lambda0
    lassign [linear $fractions $knees] knee1 knee0
    lassign [linear $fractions $widths] width1 width0
    return [dict create lambda0 $lambda0 lambda1 $lambda1 knee0 $knee0 knee1 $knee1 \
        knee_width0 $width0 knee_width1 $width1]
}

# relative static supply sensitivity from currents at the supply's two ends, span volts apart,
# a line in the code
proc modelfit::supply_gain {nominal low high span} {
    if {$span <= 0.0} {
        error "supply fit: supply span $span V"
    }
    set fractions {}
    set gains {}
    dict for {code current} $nominal {
        if {![dict exists $low $code] || ![dict exists $high $code]} {
            error "supply fit: code $code lacks a current at one end of the supply"
        }
        lappend fractions [expr {$code / 128.0}]
        lappend gains [expr {([dict get $high $code] - [dict get $low $code]) / ($span * $current)}]
    }
    lassign [linear $fractions $gains] gain1 gain0
    return [dict create supply_gain0 $gain0 supply_gain1 $gain1]
}

# coupling capacitance from VDD into the ramp: the imaginary part of the held ramp's current
# for 1 V of supply at frequency, a line in the code
proc modelfit::supply_coupling {imaginary frequency} {
    if {$frequency <= 0.0} {
        error "coupling fit: frequency $frequency Hz"
    }
    set fractions {}
    set capacitances {}
    dict for {code current} $imaginary {
        lappend fractions [expr {$code / 128.0}]
        lappend capacitances [expr {$current / (2.0 * acos(-1.0) * $frequency)}]
    }
    lassign [linear $fractions $capacitances] coupling1 coupling0
    return [dict create supply_coupling0 $coupling0 supply_coupling1 $coupling1]
}

# ramp capacitance against voltage from the imaginary part of the held source's current for 1 V
# at frequency, as a quadratic about v_mid through three voltages
# the source delivers the capacitive current, so its own current is the negative of it.
proc modelfit::capacitance {imaginary frequency} {
    variable v_mid
    if {$frequency <= 0.0} {
        error "capacitance fit: frequency $frequency Hz"
    }
    if {[dict size $imaginary] != 3} {
        error "capacitance fit: [dict size $imaginary] voltages, 3 needed"
    }
    set points {}
    dict for {voltage current} $imaginary {
        set value [expr {-$current / (2.0 * acos(-1.0) * $frequency)}]
        if {$value <= 0.0} {
            error [format "capacitance fit: %.4g F at %.3f V is not a capacitance" $value $voltage]
        }
        lappend points [list [expr {$voltage - $v_mid}] $value]
    }
    lassign [lsort -real -index 0 $points] first second third
    lassign $first x0 y0
    lassign $second x1 y1
    lassign $third x2 y2
    if {$x1 - $x0 <= 0.0 || $x2 - $x1 <= 0.0} {
        error "capacitance fit: two voltages are equal"
    }

    # divided differences, then the quadratic about v_mid
    set d01 [expr {($y1 - $y0) / ($x1 - $x0)}]
    set d12 [expr {($y2 - $y1) / ($x2 - $x1)}]
    set curve [expr {($d12 - $d01) / ($x2 - $x0)}]
    set slope [expr {$d01 - $curve * ($x0 + $x1)}]
    set constant [expr {$y0 - $slope * $x0 - $curve * $x0 * $x0}]
    return [dict create c_ramp $constant c_slope $slope c_curve $curve]
}

proc modelfit::capacitance_at {fit voltage} {
    variable v_mid
    set swing [expr {$voltage - $v_mid}]
    return [expr {[dict get $fit c_ramp] + [dict get $fit c_slope] * $swing + [dict get $fit c_curve] * $swing * $swing}]
}

# reset switch from one release with a known current into the ramp: its resistance from the level
# held against vstart just before release, and the release step from the line through the ramp
# from settle to settle + span after release, met at the release
proc modelfit::reset_switch {ramp gate vstart current supply {settle 50e-9} {span 400e-9}} {
    if {$current <= 0.0} {
        error "reset fit: current $current A"
    }
    set release [trace::falling $gate [expr {$supply / 2.0}]]
    set held [expr {[trace::value_at $ramp [expr {$release - $settle}]] \
                    - [trace::value_at $vstart [expr {$release - $settle}]]}]
    if {$held <= 0.0} {
        error [format "reset fit: the ramp sits %.3f mV below vstart in reset" [expr {1e3 * $held}]]
    }
    set times {}
    set values {}
    foreach point $ramp {
        lassign $point time value
        if {$time >= $release + $settle && $time <= $release + $settle + $span} {
            lappend times [expr {$time - $release}]
            lappend values $value
        }
    }
    if {[llength $times] < 10} {
        error "reset fit: [llength $times] points of the ramp after release"
    }
    lassign [linear $times $values] slope intercept
    if {$slope <= 0.0} {
        error "reset fit: the ramp does not rise after release"
    }
    set level [trace::value_at $ramp [expr {$release - $settle}]]
    return [dict create reset_resistance [expr {$held / $current}] release_step [expr {$level - $intercept}] \
        start $level release $release]
}

# largest code whose ramp ends below target, as {code in_range}; a search ends at 0 or 127
# without a change of decision when none or every code does
proc modelfit::trimmed_code {ends target} {
    set below -1
    set count 0
    foreach code [lsort -integer [dict keys $ends]] {
        if {$code != $count} {
            error "trimmed code: no end voltage at code $count"
        }
        if {[dict get $ends $code] < $target} {
            set below $code
        }
        incr count
    }
    if {$count == 0} {
        error "trimmed code: no end voltage"
    }
    if {$below < 0} {
        return {0 0}
    }
    return [list $below [expr {$below < $count - 1}]]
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

# instance parameters of the Verilog-A model for a fit
proc modelfit::instance_parameters {fit vdd} {
    variable bits
    set keys {i0 a}
    for {set bit 0} {$bit < $bits} {incr bit} {
        lappend keys b$bit
    }
    lappend keys lambda0 lambda1 knee0 knee1 knee_width0 knee_width1 supply_gain0 supply_gain1 \
        supply_coupling0 supply_coupling1 c_ramp c_slope c_curve reset_resistance release_step \
        share_x2 share_x4
    set parameters {}
    foreach key $keys {
        lappend parameters "$key=[format %.10g [dict get $fit $key]]"
    }
    lappend parameters "vdd_nominal=$vdd"
    return [join $parameters " "]
}
