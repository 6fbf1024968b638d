package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root measure trace.tcl]
source [file join $root model fit.tcl]
set scratch [makeDirectory model_fit_scratch]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# current of the model's own law, swept from 0.35 to 1.55 V
proc law_sweep {code {a 0.76} {b 0.48} {lambda 5e-4} {knee 1.6} {width 0.03} {supply 0.0}} {
    set points {}
    for {set step 0} {$step <= 60} {incr step} {
        set voltage [expr {0.35 + 0.02 * $step}]
        set current [expr {1.8e-6 * ($a + $b * $code / 128.0) * (1.0 + $supply)
                           * (1.0 - $lambda * ($voltage - 0.75)) / (1.0 + exp(($voltage - $knee) / $width))}]
        lappend points [list $voltage $current]
    }
    return $points
}

proc write_points {name points} {
    global scratch
    set path [file join $scratch $name]
    set channel [open $path w]
    foreach point $points {
        puts $channel [format " %.10e  %.10e" {*}$point]
    }
    close $channel
    return $path
}

proc law_set {{lambda1 0.0} {knee1 0.0} {gain 0.02}} {
    set nominal {}
    set low {}
    set high {}
    foreach code {0 64 127} {
        set fraction [expr {$code / 128.0}]
        set lambda [expr {5e-4 + $lambda1 * $fraction}]
        set knee [expr {1.6 + $knee1 * $fraction}]
        dict set nominal $code [law_sweep $code 0.76 0.48 $lambda $knee]
        dict set low $code [law_sweep $code 0.76 0.48 $lambda $knee 0.03 [expr {-0.05 * $gain}]]
        dict set high $code [law_sweep $code 0.76 0.48 $lambda $knee 0.03 [expr {0.05 * $gain}]]
    }
    return [list $nominal $low $high]
}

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

test conductance-known "relative slope and mid current of a straight sweep" -body {
    lassign [modelfit::conductance [law_sweep 64 0.76 0.48 5e-4 3.0]] middle lambda
    list [near $middle 1.8e-6 1e-12] [near $lambda 5e-4 5e-6]
} -result {1 1}

test conductance-rising "a current that rises with the ramp gives a negative lambda" -body {
    lassign [modelfit::conductance [law_sweep 64 0.76 0.48 -5e-4 3.0]] middle lambda
    near $lambda -5e-4 5e-6
} -result 1

test knee-known "knee voltage and width of the logistic fall" -body {
    lassign [modelfit::knee [law_sweep 127 0.76 0.48 5e-4 1.5 0.04] [expr {1.8e-6 * (0.76 + 0.48 * 127 / 128.0)}] 5e-4] knee width
    list [near $knee 1.5 0.002] [near $width 0.04 0.002]
} -result {1 1}

test knee-none "a sweep that never falls shows no knee" -body {
    modelfit::knee [law_sweep 0 0.76 0.48 5e-4 3.0] [expr {1.8e-6 * 0.76}] 5e-4
} -result {}

test current-path-law "trim law, conductance, knee and supply gain of the model's own curves" -body {
    lassign [law_set 4e-4 -0.1 0.02] nominal low high
    set fit [modelfit::current_path $nominal $low $high 0.1]
    list [near [dict get $fit a] 0.76 1e-3] [near [dict get $fit b] 0.48 1e-3] \
        [near [dict get $fit lambda0] 5e-4 2e-5] [near [dict get $fit lambda1] 4e-4 2e-5] \
        [near [dict get $fit knee0] 1.6 0.005] [near [dict get $fit knee1] -0.1 0.01] \
        [near [dict get $fit knee_width] 0.03 0.002] [near [dict get $fit supply_gain] 0.02 1e-4]
} -result {1 1 1 1 1 1 1 1}

test current-path-swapped-supply "supply ends swapped give a negative gain" -body {
    lassign [law_set] nominal low high
    set fit [modelfit::current_path $nominal $high $low 0.1]
    near [dict get $fit supply_gain] -0.02 1e-4
} -result 1

test current-path-missing-end "a code without its supply sweeps fails" -body {
    lassign [law_set] nominal low high
    modelfit::current_path $nominal [dict remove $low 127] $high 0.1
} -returnCodes error -match glob -result {*code 127 lacks*}

test current-path-no-knee "no knee inside the sweep fails" -body {
    set flat {}
    foreach code {0 64 127} {
        dict set flat $code [law_sweep $code 0.76 0.48 5e-4 3.0]
    }
    modelfit::current_path $flat $flat $flat 0.1
} -returnCodes error -match glob -result {*no code falls*}

test read-sweep-negative "a current out of the ramp fails" -body {
    modelfit::read_sweep [write_points negative.txt {{0.35 1e-6} {0.36 -1e-6} {0.37 1e-6}}]
} -returnCodes error -match glob -result {*does not flow into the ramp*}

test read-sweep-missing "a missing sweep fails" -body {
    modelfit::read_sweep [file join $scratch absent.txt]
} -returnCodes error -match glob -result {*missing*}

test read-sweep-garbled "a garbled sweep fails" -body {
    modelfit::read_sweep [file join $root tests cases trace_garbled.txt]
} -returnCodes error -match glob -result {*not a number*}

test falling-known "release time of a falling edge" -body {
    near [modelfit::falling {{0 1.8} {1e-9 1.8} {2e-9 0.0} {3e-9 0.0}} 0.9] 1.5e-9 1e-15
} -result 1

test ramp-node-known "capacitance and start level of a straight ramp" -body {
    set ramp {}
    for {set step 0} {$step <= 600} {incr step} {
        set time [expr {$step * 1e-8}]
        set value [expr {$time < 0.5e-6 ? 0.3 : 0.3015 + 0.18e6 * ($time - 0.5e-6)}]
        lappend ramp [list $time $value]
    }
    set fit [modelfit::ramp_node {a 0.76 b 0.48} 64 $ramp 0.5e-6]
    list [near [dict get $fit c_ramp] 10e-12 1e-15] [near [dict get $fit start] 0.3015 1e-6]
} -result {1 1}

test ramp-node-flat "a ramp that never reaches the window fails" -body {
    modelfit::ramp_node {a 0.76 b 0.48} 64 {{0 0.3} {1e-6 0.3} {2e-6 0.3}} 0.5e-6
} -returnCodes error -match glob -result {*points between*}

test trimmed-code-known "code whose ramp still ends below the target" -body {
    list [modelfit::trimmed_code {a 0.76 b 0.48 c_ramp 10.1e-12 start 0.3} 1.2] \
        [modelfit::trimmed_code {a 0.76 b 0.48 c_ramp 9.0e-12 start 0.3} 1.2] \
        [modelfit::trimmed_code {a 0.76 b 0.48 c_ramp 20e-12 start 0.3} 1.2]
} -result {66 37 127}

test end-delta-order "the worst difference wins in either order" -body {
    list [near [modelfit::end_delta {50 1.20 66 1.25} {50 1.201 66 1.247}] 0.003 1e-12] \
        [near [modelfit::end_delta {66 1.25 50 1.20} {66 1.247 50 1.201}] 0.003 1e-12]
} -result {1 1}

test end-delta-missing "a model ramp missing for a code fails" -body {
    modelfit::end_delta {50 1.2 66 1.25} {50 1.2}
} -returnCodes error -match glob -result {*no model ramp at code 66*}

proc parameter_file {name lines} {
    global scratch
    set path [file join $scratch $name]
    set channel [open $path w]
    puts $channel [join $lines "\n"]
    close $channel
    return $path
}

set parameter_lines {"a 0.76" "b 0.48" "lambda0 4e-4" "lambda1 3e-4" "knee0 1.7" "knee1 -0.04"
    "knee_width 0.05" "supply_gain 0.017" "c_ramp 1.0e-11" "" "start 0.3015" "vdd_nominal 1.8" "trimmed_code 65"}

test parameters-known "a parameter file reads back, blank lines skipped" -body {
    set fit [modelfit::read_parameters [parameter_file good.txt $parameter_lines]]
    list [dict get $fit c_ramp] [dict get $fit start] [dict get $fit trimmed_code]
} -result {1.0e-11 0.3015 65}

test parameters-start-offset "the model's start offset is the start level over vstart, with its sign" -body {
    set fit [modelfit::read_parameters [parameter_file good.txt $parameter_lines]]
    list [regexp {start_offset=0.0015\d*} [modelfit::instance_parameters $fit 1.8 0.3]] \
        [regexp {start_offset=-0.0985\d*} [modelfit::instance_parameters $fit 1.8 0.4]]
} -result {1 1}

test parameters-missing-key "a file without c_ramp fails" -body {
    modelfit::read_parameters [parameter_file no_c.txt [lsearch -all -inline -not $parameter_lines "c_ramp *"]]
} -returnCodes error -match glob -result {*no c_ramp}

test parameters-garbled "a value that is no number fails, with its line number" -body {
    modelfit::read_parameters [parameter_file garbled.txt [lreplace $parameter_lines 2 2 "lambda0 fast"]]
} -returnCodes error -match glob -result {*line 3: expected a name and a number*}

test parameters-missing-file "a missing parameter file fails" -body {
    modelfit::read_parameters [file join $scratch absent_parameters.txt]
} -returnCodes error -match glob -result {parameter file * is missing}

cleanupTests
