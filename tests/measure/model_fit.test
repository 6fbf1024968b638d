package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root measure trace.tcl]
source [file join $root model fit.tcl]
set cases [file join $root tests cases]
set scratch [makeDirectory model_fit_scratch]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc write_file {name text} {
    global scratch
    set path [file join $scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# current of the model's own law against the ramp voltage, the knee where it has fallen 1 %
proc law_sweep {code {lambda 5e-4} {knee 1.5} {width 0.05} {top 1.7} {scale 1.0}} {
    set points {}
    for {set voltage 0.35} {$voltage <= $top + 1e-9} {set voltage [expr {$voltage + 0.02}]} {
        set current [expr {$scale * 1.8e-6 * (0.76 + 0.48 * $code / 128.0) * (1.0 - $lambda * ($voltage - 0.75))
                           / (1.0 + exp(($voltage - $knee) / $width) / 99.0)}]
        lappend points [list $voltage $current]
    }
    return $points
}

# currents at 0.75 V of codes 0, 2^k and 127, with bit weights in place of the nominal ones
proc law_currents {{weights {}} {scale 1.0} {extra 0.0}} {
    set b {0.48 0.96 1.92 3.84 7.68 15.36 30.72}
    foreach {bit value} $weights {
        lset b $bit $value
    }
    set currents [dict create 0 [expr {$scale * 1.8e-6 * 0.76}]]
    set sum 0.0
    for {set bit 0} {$bit < 7} {incr bit} {
        dict set currents [expr {1 << $bit}] [expr {$scale * 1.8e-6 * (0.76 + [lindex $b $bit] / 128.0)}]
        set sum [expr {$sum + [lindex $b $bit]}]
    }
    dict set currents 127 [expr {$scale * 1.8e-6 * (0.76 + $sum / 128.0) + $extra}]
    return $currents
}

# linear fit
test linear-known "a line is returned exactly" -body {
    lassign [modelfit::linear {1 2 3 4} {5 7 9 11}] slope intercept
    list [near $slope 2.0 1e-12] [near $intercept 3.0 1e-12]
} -result {1 1}

test linear-falling "a falling line keeps its sign" -body {
    lassign [modelfit::linear {0 1 2} {1.0 0.5 0.0}] slope intercept
    near $slope -0.5 1e-12
} -result 1

test linear-one-point "one point is too few" -body {
    modelfit::linear {1} {2}
} -returnCodes error -match glob -result {*at least 2*}

test linear-vertical "equal abscissae fail" -body {
    modelfit::linear {1 1 1} {1 2 3}
} -returnCodes error -match glob -result {*every abscissa*}

# value files
test values-known "printed values read back under their names" -body {
    set values [modelfit::read_values [write_file values.txt "current_64 = 1.8056839082e-06\n\nlow_0 = -2.5e-08\n"]]
    list [near [modelfit::value $values current_64] 1.8056839082e-06 1e-18] [near [modelfit::value $values low_0] -2.5e-08 1e-20]
} -result {1 1}

test values-twice "a name given twice fails" -body {
    modelfit::read_values [write_file twice.txt "current_0 = 1e-6\ncurrent_0 = 2e-6\n"]
} -returnCodes error -match glob -result {*line 2: current_0 is given twice}

test values-garbled "a line that is no name and number fails" -body {
    modelfit::read_values [write_file garbled.txt "current_0 = 1e-6\ni(vhold) = 2e-6\n"]
} -returnCodes error -match glob -result {*line 2: garbled line*}

test values-not-a-number "a value that is no number fails" -body {
    modelfit::read_values [write_file nan.txt "current_0 = nan\n"]
} -returnCodes error -match glob -result {*line 1: not a number*}

test values-missing-file "a missing value file fails" -body {
    modelfit::read_values [file join $scratch absent_values.txt]
} -returnCodes error -match glob -result {value file * is missing}

test values-missing-name "a value that was not printed fails" -body {
    modelfit::value {current_0 1e-6} current_64
} -returnCodes error -result {no value of current_64}

# sweeps
test read-sweep-negative "a current out of the ramp fails" -body {
    modelfit::read_sweep [write_file negative.txt " 0.35 1e-6\n 0.36 -1e-6\n 0.37 1e-6\n"]
} -returnCodes error -match glob -result {*does not flow into the ramp*}

test read-sweep-missing "a missing sweep fails" -body {
    modelfit::read_sweep [file join $scratch absent.txt]
} -returnCodes error -match glob -result {*missing*}

test read-sweep-garbled "a garbled sweep fails" -body {
    modelfit::read_sweep [file join $cases trace_garbled.txt]
} -returnCodes error -match glob -result {*not a number*}

# trim law
test trim-law-known "bit weights, a and i0 of a DAC whose bits 2 and 3 are off by 0.06" -body {
    set fit [modelfit::trim_law [law_currents {2 1.86 3 3.90}]]
    list [near [dict get $fit i0] 1.8e-6 1e-15] [near [dict get $fit a] 0.76 1e-9] \
        [near [dict get $fit b0] 0.48 1e-9] [near [dict get $fit b2] 1.86 1e-9] [near [dict get $fit b3] 3.90 1e-9] \
        [near [dict get $fit b6] 30.72 1e-9] [near [dict get $fit superposition] 0.0 1e-15]
} -result {1 1 1 1 1 1 1}

test trim-law-scale "every current doubled doubles i0 and leaves the weights alone" -body {
    set fit [modelfit::trim_law [law_currents {} 2.0]]
    list [near [dict get $fit i0] 3.6e-6 1e-15] [near [dict get $fit a] 0.76 1e-9] [near [dict get $fit b5] 15.36 1e-9]
} -result {1 1 1}

test trim-law-superposition "code 127 above the sum of its bits reads as a positive error" -body {
    set high [modelfit::trim_law [law_currents {} 1.0 1e-9]]
    set low [modelfit::trim_law [law_currents {} 1.0 -1e-9]]
    list [near [dict get $high superposition] 1e-9 1e-15] [near [dict get $low superposition] -1e-9 1e-15]
} -result {1 1}

test trim-law-current "the law's current at a code is the sum of its bits" -body {
    set fit [modelfit::trim_law [law_currents {0 0.50}]]
    list [near [modelfit::law_current $fit 65] [expr {1.8e-6 * (0.76 + (30.72 + 0.50) / 128.0)}] 1e-15] \
        [near [modelfit::law_current $fit 0] [expr {1.8e-6 * 0.76}] 1e-15]
} -result {1 1}

test trim-law-missing "a missing bit code fails" -body {
    modelfit::trim_law [dict remove [law_currents] 16]
} -returnCodes error -result {trim law: no current at code 16}

test trim-law-flat "code 127 no larger than code 0 fails" -body {
    modelfit::trim_law [dict replace [law_currents] 127 [expr {1.8e-6 * 0.76}]]
} -returnCodes error -match glob -result {*no more current than code 0}

test trim-law-negative "a current out of the ramp fails" -body {
    modelfit::trim_law [dict replace [law_currents] 4 -1e-6]
} -returnCodes error -match glob -result {*at code 4 does not flow into the ramp}

# output conductance and knee
test conductance-known "relative slope and mid current of a straight sweep" -body {
    lassign [modelfit::conductance [law_sweep 64 5e-4 3.0]] middle lambda
    list [near $middle 1.8e-6 1e-12] [near $lambda 5e-4 5e-6]
} -result {1 1}

test conductance-rising "a current that rises with the ramp gives a negative lambda" -body {
    lassign [modelfit::conductance [law_sweep 64 -5e-4 3.0]] middle lambda
    near $lambda -5e-4 5e-6
} -result 1

test knee-known "knee and width of the model's own fall" -body {
    lassign [modelfit::knee [law_sweep 127 5e-4 1.45 0.04] [expr {1.8e-6 * (0.76 + 0.48 * 127 / 128.0)}] 5e-4 1.8] \
        knee width
    list [near $knee 1.45 0.001] [near $width 0.04 0.001]
} -result {1 1}

test knee-none "a sweep that never falls fails" -body {
    modelfit::knee [law_sweep 0 5e-4 3.0] [expr {1.8e-6 * 0.76}] 5e-4 1.8
} -returnCodes error -match glob -result {knee fit: 0 points fall*}

test knee-beyond "a knee past the end of the sweep fails and is not extrapolated" -body {
    modelfit::knee [law_sweep 0 5e-4 1.6 0.05 1.55] [expr {1.8e-6 * 0.76}] 5e-4 1.8
} -returnCodes error -match glob -result {knee fit: the current falls only * up to 1.550 V}

test knee-supply "a knee above the supply fails" -body {
    modelfit::knee [law_sweep 0 5e-4 1.5 0.05 1.7] [expr {1.8e-6 * 0.76}] 5e-4 1.45
} -returnCodes error -match glob -result {*outside the sweep*or above the supply}

test output-path-known "conductance, knee and width as lines in the code" -body {
    set sweeps {}
    foreach code {0 64 127} {
        set fraction [expr {$code / 128.0}]
        dict set sweeps $code [law_sweep $code [expr {4e-4 + 3e-4 * $fraction}] [expr {1.50 - 0.04 * $fraction}] \
            [expr {0.05 + 0.004 * $fraction}]]
    }
    set fit [modelfit::output_path $sweeps 1.8]
    list [near [dict get $fit lambda0] 4e-4 5e-6] [near [dict get $fit lambda1] 3e-4 1e-5] \
        [near [dict get $fit knee0] 1.50 0.001] [near [dict get $fit knee1] -0.04 0.002] \
        [near [dict get $fit knee_width0] 0.05 0.001] [near [dict get $fit knee_width1] 0.004 0.002]
} -result {1 1 1 1 1 1}

test output-path-one-code "one code is too few" -body {
    modelfit::output_path [dict create 64 [law_sweep 64]] 1.8
} -returnCodes error -match glob -result {*at least 2 needed}

# supply
test supply-gain-known "2 % a volt, with a line in the code" -body {
    set nominal {0 1.368e-6 64 1.8e-6 127 2.232e-6}
    set low {}
    set high {}
    dict for {code current} $nominal {
        set gain [expr {0.02 + 0.01 * $code / 128.0}]
        dict set low $code [expr {$current * (1.0 - 0.05 * $gain)}]
        dict set high $code [expr {$current * (1.0 + 0.05 * $gain)}]
    }
    set fit [modelfit::supply_gain $nominal $low $high 0.1]
    set swapped [modelfit::supply_gain $nominal $high $low 0.1]
    list [near [dict get $fit supply_gain0] 0.02 1e-9] [near [dict get $fit supply_gain1] 0.01 1e-9] \
        [near [dict get $swapped supply_gain0] -0.02 1e-9]
} -result {1 1 1}

test supply-gain-missing "a code without a current at one supply end fails" -body {
    modelfit::supply_gain {0 1.4e-6 64 1.8e-6} {0 1.39e-6 64 1.79e-6} {0 1.41e-6} 0.1
} -returnCodes error -match glob -result {*code 64 lacks*}

test coupling-known "5 fF at code 0 falling to 1 fF at code 128, at 20 MHz" -body {
    set imaginary {}
    foreach code {0 64 127} {
        set capacitance [expr {5e-15 - 4e-15 * $code / 128.0}]
        dict set imaginary $code [expr {2.0 * acos(-1.0) * 20e6 * $capacitance}]
    }
    set fit [modelfit::supply_coupling $imaginary 20e6]
    list [near [dict get $fit supply_coupling0] 5e-15 1e-20] [near [dict get $fit supply_coupling1] -4e-15 1e-20]
} -result {1 1}

test coupling-sign "a lagging current gives a negative coupling" -body {
    set fit [modelfit::supply_coupling {0 -6.2832e-7 127 -6.2832e-7} 20e6]
    near [dict get $fit supply_coupling0] -5e-15 1e-19
} -result 1

# ramp node
test capacitance-known "10 pF with 2 fF/V and 3 fF/V^2 about 0.75 V, from 100 kHz" -body {
    set imaginary {}
    foreach voltage {1.15 0.35 0.75} {
        set swing [expr {$voltage - 0.75}]
        set capacitance [expr {10e-12 + 2e-15 * $swing + 3e-15 * $swing * $swing}]
        dict set imaginary $voltage [expr {-2.0 * acos(-1.0) * 100e3 * $capacitance}]
    }
    set fit [modelfit::capacitance $imaginary 100e3]
    list [near [dict get $fit c_ramp] 10e-12 1e-19] [near [dict get $fit c_slope] 2e-15 1e-19] \
        [near [dict get $fit c_curve] 3e-15 1e-19] [near [modelfit::capacitance_at $fit 1.15] 10.00128e-12 1e-19]
} -result {1 1 1 1}

test capacitance-not "a current of the other sign is no capacitance" -body {
    modelfit::capacitance {0.35 6.3e-6 0.75 -6.3e-6 1.15 -6.3e-6} 100e3
} -returnCodes error -match glob -result {*at 0.350 V is not a capacitance}

test capacitance-two "two voltages are too few" -body {
    modelfit::capacitance {0.35 -6.3e-6 1.15 -6.3e-6} 100e3
} -returnCodes error -match glob -result {*2 voltages, 3 needed}

# reset switch: 1.8 uA held 1.5 mV over vstart, then a step and 0.18 V/us from the release at 0.5 us,
# the gate falling through 1 ns
proc release_traces {step} {
    set ramp {}
    set gate {}
    set vstart {}
    for {set index 0} {$index <= 2000} {incr index} {
        set time [expr {$index * 0.5e-9}]
        set elapsed [expr {$time - 0.5e-6}]
        lappend ramp [list $time [expr {$elapsed < 0 ? 0.3016 : 0.3016 - $step + 0.18e6 * $elapsed}]]
        lappend gate [list $time [expr {max(0.0, min(1.8, 0.9 - 1.8e9 * $elapsed))}]]
        lappend vstart [list $time 0.3001]
    }
    return [list $ramp $gate $vstart]
}

test reset-known "switch resistance and a step of 0.6 mV down" -body {
    set fit [modelfit::reset_switch {*}[release_traces 0.6e-3] 1.8e-6 1.8]
    list [near [dict get $fit reset_resistance] 833.33 0.1] [near [dict get $fit release_step] 0.6e-3 2e-6] \
        [near [dict get $fit release] 0.5e-6 1e-12] [near [dict get $fit start] 0.3016 1e-9]
} -result {1 1 1 1}

test reset-up "a step up reads negative" -body {
    near [dict get [modelfit::reset_switch {*}[release_traces -0.3e-3] 1.8e-6 1.8] release_step] -0.3e-3 2e-6
} -result 1

test reset-never-released "a gate that never falls fails" -body {
    lassign [release_traces 0.6e-3] ramp gate vstart
    set high {}
    foreach point $gate {
        lappend high [list [lindex $point 0] 1.8]
    }
    modelfit::reset_switch $ramp $high $vstart 1.8e-6 1.8
} -returnCodes error -match glob -result {*never falls through 0.9*}

test reset-below "a ramp held below vstart fails" -body {
    lassign [release_traces 0.6e-3] ramp gate vstart
    set above {}
    foreach point $vstart {
        lappend above [list [lindex $point 0] 0.31]
    }
    modelfit::reset_switch $ramp $gate $above 1.8e-6 1.8
} -returnCodes error -match glob -result {*below vstart in reset}

# trimmed code and comparison
proc law_ends {{offset 0.0}} {
    set ends {}
    for {set code 0} {$code < 128} {incr code} {
        dict set ends $code [expr {0.3 + 0.9 * (0.76 + 0.48 * $code / 128.0) + $offset}]
    }
    return $ends
}

test trimmed-known "the largest code below 1.2 V, and the range ends" -body {
    list [modelfit::trimmed_code [law_ends -0.001] 1.2] [modelfit::trimmed_code [law_ends 0.5] 1.2] \
        [modelfit::trimmed_code [law_ends -0.5] 1.2]
} -result {{64 1} {0 0} {127 0}}

test trimmed-missing "a code without an end voltage fails" -body {
    modelfit::trimmed_code [dict remove [law_ends] 77] 1.2
} -returnCodes error -result {trimmed code: no end voltage at code 77}

test end-delta-order "the worst difference wins in either order" -body {
    list [near [modelfit::end_delta {50 1.20 66 1.25} {50 1.201 66 1.247}] 0.003 1e-12] \
        [near [modelfit::end_delta {66 1.25 50 1.20} {66 1.247 50 1.201}] 0.003 1e-12]
} -result {1 1}

test end-delta-missing "a model ramp missing for a code fails" -body {
    modelfit::end_delta {50 1.2 66 1.25} {50 1.2}
} -returnCodes error -match glob -result {*no model ramp at code 66*}

# gain shares
test gain-shares-known "a half and a quarter of the x1 current read as the shares, whatever the sign" -body {
    set shares [modelfit::gain_shares -1.8e-6 -0.9e-6 -0.45e-6]
    list [near [dict get $shares share_x2] 0.5 1e-12] [near [dict get $shares share_x4] 0.25 1e-12]
} -result {1 1}

test gain-shares-swapped "x2 and x4 swapped fail" -body {
    modelfit::gain_shares 1.8e-6 0.45e-6 0.9e-6
} -returnCodes error -match glob -result {*share_x2 is 0.2500*}

test gain-shares-garbled "a current that is not a number fails" -body {
    list [catch {modelfit::gain_shares 1.8e-6 0.9u 0.45e-6} first] [catch {modelfit::gain_shares 1.8e-6 nan 0.45e-6}]
} -result {1 1}

# instance parameters
proc full_fit {} {
    set fit [modelfit::trim_law [law_currents {2 1.86 3 3.90}]]
    foreach key {lambda0 lambda1 knee0 knee1 knee_width0 knee_width1 supply_gain0 supply_gain1
                 supply_coupling0 supply_coupling1 c_slope c_curve} {
        dict set fit $key 0.0
    }
    dict set fit c_ramp 1.0e-11
    dict set fit reset_resistance 900.0
    dict set fit release_step 5e-4
    dict set fit share_x2 0.499
    dict set fit share_x4 0.2501
    return $fit
}

test instance-known "every fitted key goes to the model" -body {
    set text [modelfit::instance_parameters [full_fit] 1.71]
    list [regexp {b3=3.9 } $text] [regexp {reset_resistance=900 } $text] [regexp {release_step=0.0005 } $text] \
        [regexp {vdd_nominal=1.71$} $text] [regexp {i0=1.8e-06 } $text] [regexp {share_x4=0.2501 } $text]
} -result {1 1 1 1 1 1}

test instance-missing "a fit without its release step fails" -body {
    modelfit::instance_parameters [dict remove [full_fit] release_step] 1.8
} -returnCodes error -match glob -result {*release_step*}

cleanupTests
