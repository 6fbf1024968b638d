package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root measure logic_bench.tcl]
set cases [file join $root tests cases]

# the model's parameters at nominal, held here so that a new default in the model moves no answer
set defaults [logic_bench::model_defaults [file join $cases logic_bench_parameters.va]]

# the imaging_after_search case: a search to code 79 from 1.03 us, then one ramp_go at 42.03 us
set expect {
    stop 49e-6
    counts {
        {ramp_rst_fall 0 42.03e-6 7}
        {ramp_rst_fall 42.03e-6 49e-6 1}
        {strobe_rise 0 49e-6 7}
        {sense_rise 0 49e-6 7}
        {done_rise 0 49e-6 1}
        {done_fall 0 49e-6 0}
    }
    samples {
        {time 41.9e-6 code 79 done 1 range_error 0}
        {time 48.9e-6 code 79 done 1 range_error 0 ramp_rst 1 sense 0 strobe 0}
    }
    imaging {{after 42.03e-6 end 1.19799}}
}

proc good {} {
    logic_bench::read_results [file join $::cases logic_bench_good.txt]
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# every list of a results dictionary in the opposite order
proc reversed {results} {
    set flipped [dict create]
    dict for {name values} $results {
        dict set flipped $name [lreverse $values]
    }
    return $flipped
}

proc shifted {results name index offset} {
    set values [dict get $results $name]
    lset values $index [expr {[lindex $values $index] + $offset}]
    dict set results $name $values
    return $results
}

test read-1 {a good result reads every value under its name} {
    set results [good]
    list [llength [dict get $results strobe_rise]] [logic_bench::single $results code_at_2] \
        [logic_bench::single $results stop_time]
} {7 79.0 4.9e-5}

test judge-1 {a good result passes} {
    logic_bench::judge [good] $expect
} {}

test judge-2 {edges printed in either order judge alike} {
    logic_bench::judge [reversed [good]] $expect
} {}

test judge-3 {a wrong code counts as a failure} {
    logic_bench::judge [logic_bench::read_results [file join $cases logic_bench_wrong_code.txt]] $expect
} {{code 78 at 48.9000 us, expected 79}}

test judge-4 {an imaging ramp one step off its model end fails} {
    set wrong [dict replace $expect imaging {{after 42.03e-6 end 1.20136}}]
    logic_bench::judge [good] $wrong
} {{imaging ramp ends at 1.1980 V, the model says 1.2014 V}}

test judge-5 {a window one clock off fails, whichever ramp it is} {
    # releases are printed latest first, and the latest is the imaging ramp's
    set results [good]
    set first [logic_bench::judge [shifted $results ramp_rst_fall end -100e-9] $expect]
    set last [logic_bench::judge [shifted $results ramp_rst_fall 1 100e-9] $expect]
    list $first $last
} {{{strobe at 6.7503 us ends a window of 5.1000 us}} {{strobe at 40.3503 us ends a window of 4.9000 us}}}

test judge-6 {a reset while the strobe is high fails} {
    set results [shifted [good] strobe_fall 0 2e-9]
    logic_bench::judge $results $expect
} [list {strobe at 40.3503 us is not one clock long} {ramp_rst rose at 40.4503 us while strobe was high} \
      {done rose at 40.5503 us, not one clock after a search ramp}]

test judge-7 {an extra search ramp fails its count} {
    set wrong [dict replace $expect counts {{strobe_rise 0 49e-6 8}}]
    logic_bench::judge [good] $wrong
} {{7 strobe_rise edges from 0.0000 to 49.0000 us, expected 8}}

test judge-8 {a simulation cut short fails} {
    logic_bench::judge [good] [dict replace $expect stop 50e-6]
} {{simulation stopped at 49.0000 us}}

test judge-9 {a sample of a signal the deck did not print is an error} -body {
    logic_bench::judge [good] [dict replace $expect samples {{time 1e-6 trim 0}}]
} -returnCodes error -result {no value of trim_at_1}

test judge-10 {an output left at half the supply fails} {
    set results [good]
    dict set results undefined_at_2 1.0
    logic_bench::judge $results $expect
} {{1 logic outputs undefined at 48.9000 us}}

test read-2 {a missing edge is an error} -body {
    logic_bench::judge [logic_bench::read_results [file join $cases logic_bench_missing_edge.txt]] $expect
} -returnCodes error -result {strobe_rise: 6 edges printed, count says 7}

test read-3 {a missing value is an error} -body {
    logic_bench::judge [logic_bench::read_results [file join $cases logic_bench_missing_value.txt]] $expect
} -returnCodes error -result {no value of stop_time}

test read-4 {a garbled line is an error} -body {
    logic_bench::read_results [file join $cases logic_bench_garbled.txt]
} -returnCodes error -match glob -result {*line 28: garbled line "ramp_end = 1.150169107418e+00 V"}

test read-5 {a value that is not a number is an error} -body {
    logic_bench::read_results [file join $cases logic_bench_not_a_number.txt]
} -returnCodes error -match glob -result {*line 26: not a number*}

test read-6 {a missing file is an error} -body {
    logic_bench::read_results [file join $cases logic_bench_absent.txt]
} -returnCodes error -match glob -result {*missing}

test read-7 {a ramp end missing beside its release is an error} -body {
    set results [good]
    dict set results ramp_end [lrange [dict get $results ramp_end] 1 end]
    logic_bench::ramp_ends $results
} -returnCodes error -result {7 ramp ends printed for 8 releases}

test read-9 {an early ramp level missing beside its release is an error} -body {
    set results [good]
    dict set results ramp_early [lrange [dict get $results ramp_early] 1 end]
    logic_bench::ramp_ends $results
} -returnCodes error -result {7 early ramp levels printed for 8 releases}

test read-8 {a count that is not a whole number is an error} -body {
    set results [good]
    dict set results done_rise_count 1.5
    logic_bench::edges $results done_rise
} -returnCodes error -result {done_rise_count 1.5 is not a whole number}

# start level 0.3 V + 101 ohm x 1.8 uA, then 1.8 uA into 10 pF for 5.0 us
test model-1 {a constant current ramp ends at start + I t / C} {
    near [logic_bench::model_end $defaults 64 1.8 0.3] [expr {0.3 + 101 * 1.8e-6 + 0.9}] 1e-6
} 1

test model-2 {a relative output conductance bends the ramp by its closed form} {
    set lambda 0.1
    set drive 1.8e-6
    set start [expr {(0.3 + 101 * $drive * (1 + 0.75 * $lambda)) / (1 + 101 * $drive * $lambda)}]
    set rate [expr {$drive / 10e-12 * $lambda}]
    set end [expr {0.75 + 1 / $lambda - (1 / $lambda - ($start - 0.75)) * exp(-$rate * 5e-6)}]
    set found [logic_bench::model_end [dict replace $defaults lambda0 $lambda] 64 1.8 0.3]
    list [near $found $end 1e-6] [near $found 1.19959 1e-5]
} {1 1}

test model-3 {the supply term raises the current above nominal VDD} {
    set parameters [dict replace $defaults supply_gain0 0.1]
    list [near [logic_bench::model_end $parameters 64 1.9 0.3] [expr {0.3 + 101 * 1.818e-6 + 0.909}] 1e-6] \
        [near [logic_bench::model_end $parameters 64 1.7 0.3] [expr {0.3 + 101 * 1.782e-6 + 0.891}] 1e-6]
} {1 1}

test model-4 {a knee below the ramp's end holds it back, the closer the narrower it is} {
    set narrow [logic_bench::model_end [dict replace $defaults knee0 1.0 knee_width0 0.02] 64 1.8 0.3]
    set wide [logic_bench::model_end [dict replace $defaults knee0 1.0 knee_width0 0.05] 64 1.8 0.3]
    list [expr {$narrow > 1.10 && $narrow < 1.14}] [expr {$wide > $narrow + 0.03 && $wide < 1.2}]
} {1 1}

test model-5 {a bit weight moves the codes that set its bit and no other} {
    set parameters [dict replace $defaults b6 31.72]
    set step [expr {1.8e-6 / 128.0}]
    list [near [logic_bench::model_end $parameters 64 1.8 0.3] [expr {0.3 + 101 * (1.8e-6 + $step) + 0.9 + 0.9 / 128.0 / 1.0}] 1e-6] \
        [near [logic_bench::model_end $parameters 63 1.8 0.3] [logic_bench::model_end $defaults 63 1.8 0.3] 1e-12]
} {1 1}

test model-6 {the release step lowers the whole ramp by its size, and a negative one raises it} {
    set plain [logic_bench::model_end $defaults 64 1.8 0.3]
    list [near [logic_bench::model_end [dict replace $defaults release_step 0.6e-3] 64 1.8 0.3] [expr {$plain - 0.6e-3}] 1e-9] \
        [near [logic_bench::model_end [dict replace $defaults release_step -0.3e-3] 64 1.8 0.3] [expr {$plain + 0.3e-3}] 1e-9]
} {1 1}

test model-7 {the switch resistance raises the start level by its drop} {
    near [logic_bench::model_end [dict replace $defaults reset_resistance 1001.0] 64 1.8 0.3] \
        [expr {[logic_bench::model_end $defaults 64 1.8 0.3] + 1000.0 * 1.8e-6}] 1e-9
} 1

test model-8 {a capacitance that grows with the voltage ends a half ramp where its charge says} {
    # charge C0 u + s u^2 / 2 about 0.75 V grows by I t from the start level, 2.5 us after release
    set slope 1e-12
    set start [expr {0.3 + 101 * 1.8e-6}]
    set u0 [expr {$start - 0.75}]
    set charge [expr {10e-12 * $u0 + $slope * $u0 * $u0 / 2.0 + 1.8e-6 * 2.5e-6}]
    set u [expr {(-10e-12 + sqrt(100e-24 + 2.0 * $slope * $charge)) / $slope}]
    set found [logic_bench::model_end [dict replace $defaults c_slope $slope] 64 1.8 0.3 2.5e-6]
    set flat [logic_bench::model_end $defaults 64 1.8 0.3 2.5e-6]
    list [near $found [expr {0.75 + $u}] 1e-6] [expr {$found > $flat + 0.003}]
} {1 1}

test model-9 {at x2 and x4 the start rises by its share of the drop and the ramp by its share of the swing} {
    set found {}
    foreach setting {0 1 2 3} share {1.0 0.5 0.25 0.25} {
        lappend found [near [logic_bench::model_end $defaults 64 1.8 0.3 5.0e-6 $setting] \
            [expr {0.3 + 101 * 1.8e-6 * $share + 0.9 * $share}] 1e-6]
    }
    set found
} {1 1 1 1}

test model-10 {the shares come from the model's parameters} {
    set parameters [dict replace $defaults share_x2 0.49 share_x4 0.26]
    list [logic_bench::gain_share $parameters 1] [logic_bench::gain_share $parameters 2] \
        [logic_bench::gain_share $parameters 3]
} {0.49 0.26 0.26}

test model-11 {a gain setting outside 0 to 3 is an error} -body {
    logic_bench::gain_share $defaults 4
} -returnCodes error -result {4 is not a gain setting}

test known-1 {the largest code that ends below vref is the known code} {
    lrange [logic_bench::known_code [dict replace $defaults i0 1.797e-6] 1.8 0.3 1.2] 0 1
} {64 0}

test known-2 {a threshold above vref moves the known code up} {
    lrange [logic_bench::known_code [dict replace $defaults i0 1.797e-6 threshold 3.4e-3] 1.8 0.3 1.2] 0 1
} {65 0}

test known-3 {every code above vref ends the search at 0 with range_error} {
    lrange [logic_bench::known_code [dict replace $defaults c_ramp 6e-12 i0 2e-6] 1.8 0.3 1.2] 0 1
} {0 1}

test known-4 {every code below vref ends the search at 127 with range_error} {
    lrange [logic_bench::known_code [dict replace $defaults c_ramp 14e-12 i0 1.2e-6] 1.8 0.3 1.2] 0 1
} {127 1}

test known-5 {the margin is the distance of the nearer end from the threshold} {
    set parameters [dict replace $defaults i0 1.797e-6]
    set low [expr {1.2 - [logic_bench::model_end $parameters 64 1.8 0.3]}]
    set high [expr {[logic_bench::model_end $parameters 65 1.8 0.3] - 1.2}]
    near [lindex [logic_bench::known_code $parameters 1.8 0.3 1.2] 2] [expr {min($low, $high)}] 1e-12
} 1

# the check_trimmed case: code 78 fused at reset, checked from 26.53 us at codes 77 and 80
set check_expect {
    stop 39e-6
    counts {
        {ramp_rst_fall 0 26.53e-6 0}
        {ramp_rst_fall 26.53e-6 39e-6 2}
        {strobe_rise 0 39e-6 2}
        {sense_rise 0 39e-6 2}
        {done_rise 0 39e-6 1}
        {done_fall 0 39e-6 0}
    }
    samples {
        {time 26.5e-6 code 78 done 0 range_error 0 check_pass 0 ramp_rst 1}
        {time 30e-6 code 77 done 0 check_pass 0 ramp_rst 0}
        {time 35e-6 code 80 done 0 check_pass 0 ramp_rst 0}
        {time 38.9e-6 code 78 done 1 range_error 0 check_pass 1 ramp_rst 1 sense 0 strobe 0}
    }
}

test judge-11 {a good check passes} {
    logic_bench::judge [logic_bench::read_results [file join $cases logic_bench_check.txt]] $check_expect
} {}

test judge-12 {a check read as a failure, or with a wrong trial code, fails} {
    set results [logic_bench::read_results [file join $cases logic_bench_check.txt]]
    set samples [dict get $check_expect samples]
    lset samples 3 [dict replace [lindex $samples 3] check_pass 0]
    lset samples 2 [dict replace [lindex $samples 2] code 79]
    logic_bench::judge $results [dict replace $check_expect samples $samples]
} {{code 80 at 35.0000 us, expected 79} {check_pass 1 at 38.9000 us, expected 0}}

test judge-13 {a third ramp in a check fails its count} {
    set results [logic_bench::read_results [file join $cases logic_bench_check.txt]]
    logic_bench::judge $results [dict replace $check_expect counts {{strobe_rise 0 39e-6 3}}]
} {{2 strobe_rise edges from 0.0000 to 39.0000 us, expected 3}}

test judge-14 {an imaging window one clock short fails} {
    logic_bench::judge [shifted [good] window_fall 0 -100e-9] $expect
} {{window from 42.7503 us lasts 4.9000 us} {window of the imaging ramp released at 42.7503 us closes after 4.9000 us}}

test judge-15 {a window on a search ramp fails} {
    set results [good]
    dict lappend results window_rise 35.35033e-6
    dict lappend results window_fall 40.35033e-6
    dict set results window_rise_count 2.0
    dict set results window_fall_count 2.0
    logic_bench::judge $results $expect
} {{window open on the decided ramp released at 35.3503 us}}

# the pair_gain_held case: a CDS pair at x2 accepted at 52.35 us, releases at 52.85 and 54.15 us
set pair_expect [dict create stop 60.1e-6 \
    counts {
        {ramp_rst_fall 0 52.13e-6 0}
        {ramp_rst_fall 52.13e-6 60.1e-6 2}
        {window_rise 0 60.1e-6 2}
        {window_fall 0 60.1e-6 2}
        {strobe_rise 0 60.1e-6 0}
    } \
    samples {
        {time 52.3e-6 gain 0 window 0 ramp_rst 1}
        {time 52.6e-6 gain 1 window 0 ramp_rst 1}
        {time 53.4e-6 gain 1 window 1 ramp_rst 0}
        {time 53.9e-6 gain 1 window 0 ramp_rst 1}
        {time 57.0e-6 gain 1 window 1 ramp_rst 0 sense 0 strobe 0}
        {time 59.2e-6 gain 1 window 0 ramp_rst 0}
        {time 60.0e-6 code 64 done 0 gain 1 window 0 ramp_rst 1}
    } \
    pairs [list [dict create after 52.13e-6 early [logic_bench::model_end $defaults 64 1.8 0.3 0.75e-6 1] \
                     end [logic_bench::model_end $defaults 64 1.8 0.3 5.0e-6 1]]]]

proc pair {} {
    logic_bench::read_results [file join $::cases logic_bench_pair.txt]
}

test judge-16 {a good CDS pair passes} {
    logic_bench::judge [pair] $pair_expect
} {}

test judge-17 {a reset-phase ramp one clock long fails} {
    # rises are printed latest first, and the second is the end of the reset-phase ramp
    set results [shifted [shifted [pair] ramp_rst_rise 1 100e-9] window_fall 1 100e-9]
    logic_bench::judge $results $pair_expect
} [list {window from 52.8503 us lasts 0.9000 us} {reset-phase ramp of the CDS pair at 52.1300 us lasts 0.9000 us} \
      {second reset of the CDS pair at 52.1300 us lasts 0.4000 us} \
      {window of the reset-phase ramp released at 52.8503 us closes after 0.9000 us}]

test judge-18 {a CDS pair at x1 where x2 was accepted fails on all three levels} {
    set wrong [dict replace $pair_expect pairs \
        [list [dict create after 52.13e-6 early [logic_bench::model_end $defaults 64 1.8 0.3 0.75e-6 0] \
                   end [logic_bench::model_end $defaults 64 1.8 0.3 5.0e-6 0]]]]
    logic_bench::judge [pair] $wrong
} [list {reset-phase ramp at 0.75 us of the CDS pair reads 0.3676 V, the model says 0.4352 V} \
      {full ramp at 0.75 us of the CDS pair reads 0.3676 V, the model says 0.4352 V} \
      {full ramp at 5.0 us of the CDS pair reads 0.7501 V, the model says 1.2002 V}]

test judge-19 {a gain change during a ramp fails, and one with rst_n falling does not} {
    set results [pair]
    dict set results gain1_rise 55.0e-6
    dict set results gain1_rise_count 1.0
    list [logic_bench::judge $results $pair_expect] \
        [logic_bench::judge $results [dict replace $pair_expect resets {{55.0e-6 55.4e-6}}]]
} {{{gain changed at 55.0000 us outside reset}} {}}

test check-1 {the known code and its neighbours pass the check, codes two away fail} {
    set parameters [dict replace $defaults i0 1.797e-6]
    set found {}
    foreach code {62 63 64 65 66} {
        lappend found [lrange [logic_bench::known_check $parameters $code 1.8 0.3 1.2] 0 4]
    }
    set found
} {{0 61 64 0 0} {1 62 65 0 1} {1 63 66 0 1} {1 64 67 0 1} {0 65 68 1 1}}

test check-2 {codes 0, 126 and 127 fail even where both decisions read as a pass} {
    set bottom [dict replace $defaults i0 2.35e-6]
    set top [dict replace $defaults i0 1.458e-6]
    set found {}
    foreach {parameters code} [list $bottom 0 $bottom 1 $top 125 $top 126 $top 127] {
        lappend found [lrange [logic_bench::known_check $parameters $code 1.8 0.3 1.2] 0 4]
    }
    set found
} {{0 0 2 0 1} {1 0 3 0 1} {1 124 127 0 1} {0 125 127 0 1} {0 126 127 0 1}}

test check-3 {a threshold above vref fails a code that passes without it} {
    set parameters [dict replace $defaults i0 1.797e-6]
    list [lindex [logic_bench::known_check $parameters 63 1.8 0.3 1.2] 0] \
        [lindex [logic_bench::known_check [dict replace $parameters threshold 3.4e-3] 63 1.8 0.3 1.2] 0]
} {1 0}

test check-4 {the margin is the nearer trial end's distance from the threshold, below or above} {
    set parameters [dict replace $defaults i0 1.797e-6]
    foreach code {63 64 65} {
        set trial_end($code) [expr {[logic_bench::model_end $parameters $code 1.8 0.3] - 1.2}]
    }
    # code 63 tries 62 and 65, code 65 tries 64 and 67, and code 64 ends 1.32 mV below vref
    list [near [lindex [logic_bench::known_check $parameters 63 1.8 0.3 1.2] 5] $trial_end(65) 1e-12] \
        [near [lindex [logic_bench::known_check $parameters 65 1.8 0.3 1.2] 5] [expr {-$trial_end(64)}] 1e-12] \
        [near [lindex [logic_bench::known_check $parameters 63 1.8 0.3 1.2] 5] 2.051e-3 1e-6] \
        [near [lindex [logic_bench::known_check $parameters 65 1.8 0.3 1.2] 5] 1.319e-3 1e-6]
} {1 1 1 1}

test check-5 {a code outside the trim range is an error} -body {
    logic_bench::known_check $defaults 128 1.8 0.3 1.2
} -returnCodes error -result {128 is not a trim code}

test check-6 {a garbled code is an error} -body {
    logic_bench::known_check $defaults 6x 1.8 0.3 1.2
} -returnCodes error -result {6x is not a trim code}

test check-7 {parameters without a threshold are an error} -body {
    logic_bench::known_check [dict remove $defaults threshold] 64 1.8 0.3 1.2
} -returnCodes error -match glob -result {*threshold*}

test defaults-1 {the model's defaults are read from its source} {
    list [dict size $defaults] [dict get $defaults i0] [dict get $defaults c_ramp] [dict get $defaults b6] \
        [dict get $defaults reset_resistance]
} {32 1.8e-6 1e-11 30.72 1.0}

test defaults-4 {the model itself declares every parameter that the known answers use} {
    expr {[dict size [logic_bench::model_defaults [file join $root model ramp_source.va]]] >= 32}
} 1

test defaults-2 {a source without the model's parameters is an error} -body {
    logic_bench::model_defaults [file join $cases logic_bench_good.txt]
} -returnCodes error -match glob -result {*has no parameter i0}

test defaults-3 {a missing model source is an error} -body {
    logic_bench::model_defaults [file join $cases absent.va]
} -returnCodes error -match glob -result {*missing}

cleanupTests
