set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root measure logic_bench.tcl]

proc abort {message} {
    puts stderr "logic: $message"
    exit 1
}

if {[info exists env(SIGNOFF_DIR)]} {
    set run_dir [file normalize $env(SIGNOFF_DIR)]
} else {
    set run_dir [file join $root build logic]
}
file mkdir $run_dir
set vdd [expr {[info exists env(SIGNOFF_VDD)] ? double($env(SIGNOFF_VDD)) : 1.8}]
set vref 1.2
set vstart 0.3
set edge_time 100e-12

# tools and built images
foreach tool {ngspice iverilog vvp} {
    if {[auto_execok $tool] eq ""} {
        abort "$tool is not installed"
    }
}
set osdi [file join $root build model ramp_source.osdi]
set logic_image [file join $root build rtl trim_search_cosim.vvp]
foreach path [list $osdi $logic_image] {
    if {![file readable $path]} {
        abort "$path is missing (make model logic)"
    }
}
set defaults [logic_bench::model_defaults [file join $root model ramp_source.va]]

# the logic subcircuit, with the project root written in for the run outside signoff
set channel [open [file join $root benches include trim_logic.spice] r]
set logic_text [read $channel]
close $channel
set channel [open [file join $run_dir trim_logic.spice] w]
puts -nonewline $channel [string map [list {$ROOT} $root] $logic_text]
close $channel

# stimulus
proc us {value} {
    expr {$value * 1e-6}
}

# piecewise-linear source from level changes {time level ...}, with edges of 100 ps
# times are written to nine digits, because six merge the two points of an edge after 100 us
proc pwl {initial changes} {
    global edge_time
    set points [list 0 $initial]
    set level $initial
    foreach {time next} $changes {
        lappend points [format %.9g $time] $level [format %.9g [expr {$time + $edge_time}]] $next
        set level $next
    }
    return "pwl([join $points])"
}

# requests as {rise fall} pairs, an empty fall holding the request high to the end
proc request_changes {pulses} {
    global vdd
    set changes {}
    foreach pulse $pulses {
        lassign $pulse rise fall
        lappend changes $rise $vdd
        if {$fall ne ""} {
            lappend changes $fall 0
        }
    }
    return $changes
}

# one fuse line from {time fuse_valid fuse_code ...}, bit 7 being fuse_valid
proc fuse_levels {fuse bit} {
    global vdd
    set levels {}
    foreach {time valid code} $fuse {
        set word [expr {($valid << 7) | $code}]
        lappend levels $time [expr {($word >> $bit) & 1 ? $vdd : 0}]
    }
    return [list [lindex $levels 1] [lrange $levels 2 end]]
}

# one gain_select line from {time setting ...}
proc gain_levels {settings bit} {
    global vdd
    set levels {}
    foreach {time setting} $settings {
        lappend levels $time [expr {($setting >> $bit) & 1 ? $vdd : 0}]
    }
    return [list [lindex $levels 1] [lrange $levels 2 end]]
}

proc deck {case} {
    global vdd vref vstart run_dir osdi defaults
    set name [dict get $case name]
    set results [file join $run_dir $name.results]

    set reset_changes [list 320e-9 $vdd]
    foreach low [dict get $case resets] {
        lappend reset_changes [lindex $low 0] 0 [lindex $low 1] $vdd
    }

    set text "Begonia-Ramp logic bench: $name\n\n"
    append text ".include [file join $run_dir trim_logic.spice]\n\n"
    append text "vsupply VDD 0 $vdd\n\n"

    append text "* clock and requests through 100 ohm\n"
    append text "vclk clk_source 0 pulse(0 $vdd 50n 100p 100p 49.9n 100n)\n"
    append text "rclk clk_source clk 100\n"
    append text "vrst rst_source 0 [pwl 0 $reset_changes]\n"
    append text "rrst rst_source rst_n 100\n"
    append text "vtrim trim_source 0 [pwl 0 [request_changes [dict get $case trim]]]\n"
    append text "rtrim trim_source trim 100\n"
    append text "vgo go_source 0 [pwl 0 [request_changes [dict get $case ramp_go]]]\n"
    append text "rgo go_source ramp_go 100\n"
    append text "vcheck check_source 0 [pwl 0 [request_changes [dict get $case check]]]\n"
    append text "rcheck check_source check 100\n"
    lassign [fuse_levels [dict get $case fuse] 7] initial changes
    append text "vfuse_valid fuse_valid_source 0 [pwl $initial $changes]\n"
    append text "rfuse_valid fuse_valid_source fuse_valid 100\n"
    for {set bit 0} {$bit < 7} {incr bit} {
        lassign [fuse_levels [dict get $case fuse] $bit] initial changes
        append text "vfuse$bit fuse${bit}_source 0 [pwl $initial $changes]\n"
        append text "rfuse$bit fuse${bit}_source fuse_code$bit 100\n"
    }
    for {set bit 0} {$bit < 2} {incr bit} {
        lassign [gain_levels [dict get $case gain_select] $bit] initial changes
        append text "vgain_select$bit gain_select${bit}_source 0 [pwl $initial $changes]\n"
        append text "rgain_select$bit gain_select${bit}_source gain_select$bit 100\n"
    }
    append text "vcds cds_source 0 [pwl 0 [request_changes [dict get $case cds_go]]]\n"
    append text "rcds cds_source cds_go 100\n"
    append text "\nxlogic clk rst_n trim ramp_go check cmp fuse_valid fuse_code0 fuse_code1 fuse_code2 fuse_code3\n"
    append text "+ fuse_code4 fuse_code5 fuse_code6 gain_select0 gain_select1 cds_go ramp_rst sense strobe\n"
    append text "+ code0 code1 code2 code3 code4 code5 code6 done range_error check_pass gain0 gain1 window\n"
    append text "+ VDD 0 trim_logic supply=$vdd\n\n"

    append text "* model ramp, references through their source resistances\n"
    append text "vvref vref_source 0 $vref\n"
    append text "rvref vref_source vref 1k\n"
    append text "vvstart vstart_source 0 $vstart\n"
    append text "rvstart vstart_source vstart 100\n"
    set parameters {}
    dict for {key value} [dict get $case model] {
        lappend parameters $key=[format %.6g $value]
    }
    append text ".model ramp_model ramp_source [join $parameters]\n"
    append text "nramp VDD 0 ramp ramp_rst vstart vref decision code6 code5 code4 code3 code2 code1 code0 gain1 gain0\n"
    append text "+ ramp_model\n\n"

    append text "* decision latched at the strobe\n"
    set half [expr {$vdd / 2}]
    append text ".model level_in adc_bridge in_low=$half in_high=$half rise_delay=10p fall_delay=10p\n"
    append text ".model decision_latch d_dff rise_delay=20n fall_delay=20n clk_delay=10p ic=0\n"
    append text "+ data_load=1f clk_load=1f set_load=1f reset_load=1f\n"
    append text ".model decision_out dac_bridge out_low=0 out_high=$vdd out_undef=$half input_load=1f\n"
    append text "+ t_rise=100p t_fall=100p\n"
    append text "adecision \[decision strobe\] \[decision_d strobe_d\] level_in\n"
    append text "alatch decision_d strobe_d null null cmp_d null decision_latch\n"
    append text "acmp \[cmp_d\] \[cmp_source\] decision_out\n"
    append text "rcmp cmp_source cmp 100\n"
    append text "ccmp cmp 0 5f\n\n"

    set logic_nodes {ramp_rst sense strobe done range_error check_pass code0 code1 code2 code3 code4 code5 code6
                     gain0 gain1 window}
    append text ".control\n"
    append text "set num_threads=1\n"
    append text "set numdgt=12\n"
    append text "pre_osdi $osdi\n"
    append text "save v(ramp)"
    foreach node $logic_nodes {
        append text " v($node)"
    }
    append text "\ntran 1n [format %.6g [dict get $case stop]] 0 10n\n\n"
    append text "let last = length(time) - 1\n"
    append text "let half = $half\n"
    append text "let time_now = time\[1,last\]\n"
    append text "let time_before = time\[0,last-1\]\n"
    append text "let stop_time = time\[last\]\n"
    append text "print stop_time > $results\n"

    # edges, interpolated at half the supply, printed latest first
    # a failed let keeps the old vector, so every vector made here is removed first and goes missing instead
    foreach node {ramp_rst sense strobe done window gain0 gain1} {
        foreach {direction test_now test_before} {rise gt le fall lt ge} {
            set vector ${node}_$direction
            append text "\n* $node $direction\n"
            append text "unlet now before mask span edges\n"
            append text "let now = v($node)\[1,last\]\n"
            append text "let before = v($node)\[0,last-1\]\n"
            append text "let mask = (now $test_now half) * (before $test_before half)\n"
            append text "let span = (now - before) * mask + 1 - mask\n"
            append text "let edges = mask * (time_before + (half - before) * (time_now - time_before) / span)\n"
            append text "let ${vector}_count = mean(mask) * last\n"
            append text "print ${vector}_count >> $results\n"
            append text "while vecmax(edges) gt 0\n"
            append text "  let $vector = vecmax(edges)\n"
            append text "  print $vector >> $results\n"
            if {$vector eq "ramp_rst_fall"} {
                foreach {level delay} [list ramp_end $logic_bench::window ramp_early $logic_bench::early] {
                    append text "  unlet end_time hit step ramp_now ramp_before ramp_at $level\n"
                    append text "  let end_time = $vector + $delay\n"
                    append text "  let hit = (time_now ge end_time) * (time_before lt end_time)\n"
                    append text "  let step = (time_now - time_before) * hit + 1 - hit\n"
                    append text "  let ramp_now = v(ramp)\[1,last\]\n"
                    append text "  let ramp_before = v(ramp)\[0,last-1\]\n"
                    append text "  let ramp_at = ramp_before + (end_time - time_before) * (ramp_now - ramp_before) / step\n"
                    append text "  let $level = mean(hit * ramp_at) / mean(hit)\n"
                    append text "  print $level >> $results\n"
                }
            }
            append text "  let edges = edges * (edges lt $vector)\n"
            append text "end\n"
        }
    }

    # logic levels and code at the sample times
    append text "\n* samples\n"
    append text "let code_value = v(code0) gt half\n"
    for {set bit 1} {$bit < 7} {incr bit} {
        append text "let code_value = code_value + [expr {1 << $bit}] * (v(code$bit) gt half)\n"
    }
    append text "let gain_value = (v(gain0) gt half) + 2 * (v(gain1) gt half)\n"
    # an unknown logic output drives its bridge to half the supply, which a level test reads as low
    append text "let undefined = 0\n"
    foreach node $logic_nodes {
        append text "let undefined = undefined + (v($node) gt [expr {0.1 * $vdd}]) * (v($node) lt [expr {0.9 * $vdd}])\n"
    }
    set index 0
    foreach sample [dict get $case samples] {
        incr index
        set time [format %.6g [dict get $sample time]]
        append text "unlet hit\n"
        append text "let hit = (time_now ge $time) * (time_before lt $time)\n"
        foreach {key vector} {code code_value done v(done) range_error v(range_error) check_pass v(check_pass)
                              ramp_rst v(ramp_rst) sense v(sense) strobe v(strobe) gain gain_value
                              window v(window) undefined undefined} {
            if {$key in {code gain undefined}} {
                set level "$vector\[1,last\]"
            } else {
                set level "($vector\[1,last\] gt half)"
            }
            append text "let ${key}_at_$index = mean(hit * $level) / mean(hit)\n"
            append text "print ${key}_at_$index >> $results\n"
        }
    }
    append text ".endc\n\n.end\n"

    set path [file join $run_dir $name.sp]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# known answers
proc model_parameters {case} {
    global defaults
    dict merge $defaults [dict get $case model]
}

proc known {case} {
    global vdd vstart vref
    lassign [logic_bench::known_code [model_parameters $case] $vdd $vstart $vref] code range_error margin
    # a threshold within half a millivolt of a ramp end would leave the answer to the soft decision edge
    if {$margin < 0.5e-3} {
        set millivolts [expr {$margin * 1e3}]
        error [format "known code %d lies %.3f mV from the threshold, too close to decide" $code $millivolts]
    }
    return [list $code $range_error]
}

# the check of a code on the model, as {check_pass below above low high}
proc known_check {case code} {
    global vdd vstart vref
    lassign [logic_bench::known_check [model_parameters $case] $code $vdd $vstart $vref] \
        pass below above low high margin
    if {$margin < 0.5e-3} {
        set millivolts [expr {$margin * 1e3}]
        error [format "a trial of the check of code %d ends %.3f mV from the threshold, too close to decide" \
            $code $millivolts]
    }
    return [list $pass $below $above $low $high]
}

proc imaging_end {case code {setting 0}} {
    global vdd vstart
    logic_bench::model_end [model_parameters $case] $code $vdd $vstart 5.0e-6 $setting
}

# the model's levels of a CDS pair, 0.75 us into either ramp and at the full ramp's end
proc pair_levels {case code setting after} {
    global vdd vstart
    set parameters [model_parameters $case]
    dict create after $after \
        early [logic_bench::model_end $parameters $code $vdd $vstart $logic_bench::early $setting] \
        end [logic_bench::model_end $parameters $code $vdd $vstart $logic_bench::window $setting]
}

proc new_case {name model args} {
    dict merge [dict create name $name model $model trim {} ramp_go {} check {} cds_go {} gain_select {0 0} \
        resets {} fuse {0 0 0} counts {} samples {} imaging {} pairs {}] $args
}

# rst_n rises at 0.32 us and the power-up wait drops every request acted on before 51.65 us, so the
# first request of a case rises at 52.13 us, 20 ns before a clock edge

# releases, sense and strobe rises of the decided ramps, search or check, between two times
proc decided_ramps {from to count} {
    list [list ramp_rst_fall $from $to $count] [list strobe_rise $from $to $count] [list sense_rise $from $to $count]
}

# one search from a trim pulse at 52.13 us, then nothing more
proc search_case {name model} {
    set case [new_case $name $model trim [list [list [us 52.13] [us 52.53]]] stop [us 95.1]]
    lassign [known $case] code range_error
    dict set case counts [list \
        {*}[decided_ramps 0 [us 52.13] 0] \
        {*}[decided_ramps [us 52.13] [us 95.1] 7] \
        [list done_rise 0 [us 95.1] 1] \
        [list done_fall 0 [us 95.1] 0]]
    dict set case samples [list \
        [dict create time [us 52.1] code 64 done 0 range_error 0 check_pass 0 ramp_rst 1] \
        [dict create time [us 95.0] code $code done 1 range_error $range_error check_pass 0 ramp_rst 1 \
             sense 0 strobe 0]]
    return $case
}

# trim and ramp_go raised during idle and during the search, and held to the end
proc held_case {name model} {
    set case [new_case $name $model trim [list [list [us 52.13] {}]] ramp_go [list [list [us 52.63] {}]] \
        stop [us 107.1]]
    lassign [known $case] code range_error
    dict set case counts [list \
        {*}[decided_ramps 0 [us 107.1] 7] \
        [list done_rise 0 [us 107.1] 1] \
        [list done_fall 0 [us 107.1] 0]]
    dict set case samples [list \
        [dict create time [us 107.0] code $code done 1 range_error $range_error ramp_rst 1 sense 0 strobe 0]]
    return $case
}

# rst_n low for 4 clocks in the third ramp of a search, a trim inside the power-up wait that follows,
# then a trim after it
proc reset_case {name model} {
    set case [new_case $name $model \
        trim [list [list [us 52.13] [us 52.53]] [list [us 96.73] [us 97.13]] [list [us 118.43] [us 118.83]]] \
        resets [list [list [us 66.13] [us 66.53]]] stop [us 158.2]]
    lassign [known $case] code range_error
    dict set case counts [list \
        [list strobe_rise 0 [us 66.13] 2] \
        {*}[decided_ramps [us 66.13] [us 118.43] 0] \
        {*}[decided_ramps [us 118.43] [us 158.2] 7] \
        [list done_rise 0 [us 158.2] 1]]
    dict set case samples [list \
        [dict create time [us 66.6] code 64 done 0 range_error 0 ramp_rst 1 sense 0 strobe 0] \
        [dict create time [us 96.6] code 64 done 0 range_error 0 ramp_rst 1 sense 0 strobe 0] \
        [dict create time [us 118.3] code 64 done 0 range_error 0 ramp_rst 1 sense 0 strobe 0] \
        [dict create time [us 158.1] code $code done 1 range_error $range_error ramp_rst 1 sense 0 strobe 0]]
    return $case
}

# fuse_valid high through reset release, then other fuse inputs and one imaging ramp with the fused code
proc fuse_case {name model fuse_code} {
    set case [new_case $name $model fuse [list 0 1 $fuse_code [us 0.8] 0 [expr {127 - $fuse_code}]] \
        ramp_go [list [list [us 52.13] [us 52.53]]] stop [us 59.1]]
    dict set case counts [list \
        [list ramp_rst_fall 0 [us 59.1] 1] \
        [list strobe_rise 0 [us 59.1] 0] \
        [list sense_rise 0 [us 59.1] 0] \
        [list done_rise 0 [us 59.1] 0]]
    dict set case samples [list \
        [dict create time [us 0.75] code $fuse_code done 0 range_error 0 ramp_rst 1] \
        [dict create time [us 1.0] code $fuse_code done 0 range_error 0 ramp_rst 1] \
        [dict create time [us 52.1] code $fuse_code done 0 range_error 0 ramp_rst 1] \
        [dict create time [us 59.0] code $fuse_code done 0 range_error 0 ramp_rst 1 sense 0 strobe 0]]
    dict set case imaging [list [dict create after [us 52.13] end [imaging_end $case $fuse_code]]]
    return $case
}

# a search, then one ramp_go at 93.13 us
proc imaging_case {name model} {
    set case [new_case $name $model trim [list [list [us 52.13] [us 52.53]]] \
        ramp_go [list [list [us 93.13] [us 93.53]]] stop [us 100.1]]
    lassign [known $case] code range_error
    dict set case counts [list \
        [list ramp_rst_fall 0 [us 93.13] 7] \
        [list ramp_rst_fall [us 93.13] [us 100.1] 1] \
        [list strobe_rise 0 [us 100.1] 7] \
        [list sense_rise 0 [us 100.1] 7] \
        [list done_rise 0 [us 100.1] 1] \
        [list done_fall 0 [us 100.1] 0]]
    dict set case samples [list \
        [dict create time [us 93.0] code $code done 1 range_error $range_error] \
        [dict create time [us 100.0] code $code done 1 range_error $range_error ramp_rst 1 sense 0 strobe 0]]
    dict set case imaging [list [dict create after [us 93.13] end [imaging_end $case $code]]]
    return $case
}

# trim, ramp_go and check pulses inside the power-up wait, the last one acted on 0.3 us before it
# ends, and ramp_go raised in the wait and held to the end, then one trim after the wait
proc wait_case {name model} {
    set case [new_case $name $model \
        trim [list [list [us 5.03] [us 5.43]] [list [us 51.13] [us 51.53]] [list [us 52.13] [us 52.53]]] \
        ramp_go [list [list [us 24.03] [us 24.43]] [list [us 49.63] {}]] \
        check [list [list [us 40.03] [us 40.43]]] stop [us 95.1]]
    lassign [known $case] code range_error
    dict set case counts [list \
        {*}[decided_ramps 0 [us 52.13] 0] \
        [list done_rise 0 [us 52.13] 0] \
        {*}[decided_ramps [us 52.13] [us 95.1] 7] \
        [list done_rise [us 52.13] [us 95.1] 1]]
    dict set case samples [list \
        [dict create time [us 52.1] code 64 done 0 range_error 0 check_pass 0 ramp_rst 1 sense 0 strobe 0] \
        [dict create time [us 95.0] code $code done 1 range_error $range_error check_pass 0 ramp_rst 1 \
             sense 0 strobe 0]]
    return $case
}

# counts and samples of one check accepted at 52.35 us, with its windows from 52.85 and 58.45 us
proc check_expectations {case present pass below above} {
    dict set case counts [list \
        {*}[decided_ramps 0 [us 52.13] 0] \
        {*}[decided_ramps [us 52.13] [us 64.6] 2] \
        [list done_rise 0 [us 64.6] 1] \
        [list done_fall 0 [us 64.6] 0]]
    dict set case samples [list \
        [dict create time [us 52.1] code $present done 0 range_error 0 check_pass 0 ramp_rst 1] \
        [dict create time [us 55.6] code $below done 0 check_pass 0 ramp_rst 0] \
        [dict create time [us 60.6] code $above done 0 check_pass 0 ramp_rst 0] \
        [dict create time [us 64.5] code $present done 1 range_error 0 check_pass $pass ramp_rst 1 \
             sense 0 strobe 0]]
    return $case
}

# a code a number of steps from the model's known code, fused at reset and checked after the wait;
# the case is built for a given check_pass and pair of decisions, and stops if the model disagrees
proc check_case {name model offset intended decisions} {
    set case [new_case $name $model check [list [list [us 52.13] [us 52.53]]] stop [us 64.6]]
    lassign [known $case] code
    set present [expr {$code + $offset}]
    if {$present < 0 || $present > 127} {
        error "code $present lies outside the trim range"
    }
    dict set case fuse [list 0 1 $present]
    lassign [known_check $case $present] pass below above low high
    if {$pass != $intended || [list $low $high] ne $decisions} {
        error "the model's check of code $present gives check_pass $pass on decisions $low $high"
    }
    check_expectations $case $present $pass $below $above
}

# trim and ramp_go raised during the two ramps of a check
proc check_requests_case {name model} {
    set case [new_case $name $model check [list [list [us 52.13] [us 52.53]]] \
        trim [list [list [us 53.63] [us 54.03]]] ramp_go [list [list [us 59.63] [us 60.03]]] stop [us 64.6]]
    lassign [known $case] code
    dict set case fuse [list 0 1 $code]
    lassign [known_check $case $code] pass below above
    check_expectations $case $code $pass $below $above
}

# check raised in the first and the fifth ramp of a search
proc search_check_case {name model} {
    set case [search_case $name $model]
    dict set case check [list [list [us 55.63] [us 56.03]] [list [us 75.63] [us 76.03]]]
    return $case
}

# tester sequence: trim, fuse_code set to the trimmed code with fuse_valid, reset, check after the wait
proc tester_case {name model} {
    set case [new_case $name $model trim [list [list [us 52.13] [us 52.53]]] \
        resets [list [list [us 92.63] [us 93.03]]] check [list [list [us 144.93] [us 145.33]]] stop [us 157.2]]
    lassign [known $case] code range_error
    dict set case fuse [list 0 0 0 [us 92.1] 1 $code]
    lassign [known_check $case $code] pass below above
    dict set case counts [list \
        {*}[decided_ramps 0 [us 92.63] 7] \
        {*}[decided_ramps [us 92.63] [us 157.2] 2] \
        [list done_rise 0 [us 157.2] 2] \
        [list done_fall 0 [us 157.2] 1]]
    dict set case samples [list \
        [dict create time [us 92.5] code $code done 1 range_error $range_error check_pass 0 ramp_rst 1] \
        [dict create time [us 92.8] code 64 done 0 range_error 0 check_pass 0 ramp_rst 1] \
        [dict create time [us 144.8] code $code done 0 range_error 0 check_pass 0 ramp_rst 1] \
        [dict create time [us 148.2] code $below done 0 check_pass 0 ramp_rst 0] \
        [dict create time [us 153.7] code $above done 0 check_pass 0 ramp_rst 0] \
        [dict create time [us 157.1] code $code done 1 range_error 0 check_pass $pass ramp_rst 1 sense 0 strobe 0]]
    return $case
}

# a CDS pair accepted at x2 at 52.35 us, with gain_select moved to x4 in its first reset and to x1 in
# its reset-phase ramp: releases at 52.85 and 54.15 us, windows to 53.65 and 59.15 us, reset at 59.25 us,
# after which the idle gain follows gain_select to x1
proc pair_gain_case {name model} {
    set case [new_case $name $model cds_go [list [list [us 52.13] [us 52.53]]] \
        gain_select [list 0 1 [us 52.53] 3 [us 53.23] 0] stop [us 60.1]]
    dict set case counts [list \
        [list ramp_rst_fall 0 [us 52.13] 0] \
        [list ramp_rst_fall [us 52.13] [us 60.1] 2] \
        [list window_rise 0 [us 60.1] 2] \
        [list window_fall 0 [us 60.1] 2] \
        [list strobe_rise 0 [us 60.1] 0] \
        [list sense_rise 0 [us 60.1] 0] \
        [list done_rise 0 [us 60.1] 0]]
    dict set case samples [list \
        [dict create time [us 52.3] gain 1 window 0 ramp_rst 1] \
        [dict create time [us 52.6] gain 1 window 0 ramp_rst 1] \
        [dict create time [us 53.4] gain 1 window 1 ramp_rst 0] \
        [dict create time [us 53.9] gain 1 window 0 ramp_rst 1] \
        [dict create time [us 57.0] gain 1 window 1 ramp_rst 0 sense 0 strobe 0] \
        [dict create time [us 59.2] gain 1 window 0 ramp_rst 0] \
        [dict create time [us 60.0] code 64 done 0 gain 0 window 0 ramp_rst 1]]
    dict set case pairs [list [pair_levels $case 64 1 [us 52.13]]]
    return $case
}

# a search with gain_select at x4, and cds_go in its first ramp's window and in its fourth ramp's reset;
# once the search ends the idle gain returns to x4
proc search_pair_case {name model} {
    set case [search_case $name $model]
    dict set case cds_go [list [list [us 55.63] [us 56.03]] [list [us 69.13] [us 69.53]]]
    dict set case gain_select {0 2}
    dict lappend case counts [list window_rise 0 [us 95.1] 0]
    dict lappend case samples [dict create time [us 69.4] gain 0 window 0 ramp_rst 1] \
        [dict create time [us 95.05] gain 2 window 0]
    return $case
}

# a CDS pair at x4 cut by rst_n in its full ramp, cds_go in the power-up wait that follows, then a pair
# at x2 once the wait is over
proc pair_reset_case {name model} {
    set case [new_case $name $model \
        cds_go [list [list [us 52.13] [us 52.53]] [list [us 80.13] [us 80.53]] [list [us 108.63] [us 109.03]]] \
        gain_select [list 0 2 [us 100.0] 1] resets [list [list [us 56.13] [us 56.53]]] stop [us 116.6]]
    dict set case counts [list \
        [list ramp_rst_fall 0 [us 56.13] 2] \
        [list window_rise 0 [us 56.13] 2] \
        [list window_fall 0 [us 56.13] 1] \
        [list window_fall [us 56.13] [us 56.6] 1] \
        [list ramp_rst_fall [us 56.13] [us 108.63] 0] \
        [list ramp_rst_fall [us 108.63] [us 116.6] 2] \
        [list window_rise [us 56.13] [us 116.6] 2] \
        [list strobe_rise 0 [us 116.6] 0] \
        [list done_rise 0 [us 116.6] 0]]
    dict set case samples [list \
        [dict create time [us 56.0] gain 2 window 1 ramp_rst 0] \
        [dict create time [us 56.3] code 64 gain 0 window 0 ramp_rst 1 done 0] \
        [dict create time [us 108.6] code 64 gain 1 window 0 ramp_rst 1] \
        [dict create time [us 112.0] gain 1 window 1 ramp_rst 0] \
        [dict create time [us 116.5] code 64 gain 1 window 0 ramp_rst 1 done 0]]
    dict set case pairs [list [pair_levels $case 64 1 [us 108.63]]]
    return $case
}

# an imaging ramp at x4 (gain_select 3), then a trim with gain_select still at x4, accepted at 58.35 us;
# the search runs at x1 and the idle gain returns to x4 after it
proc search_gain_case {name model} {
    set case [new_case $name $model ramp_go [list [list [us 52.13] [us 52.53]]] \
        trim [list [list [us 58.13] [us 58.53]]] gain_select {0 3} stop [us 98.1]]
    lassign [known $case] code range_error
    dict set case counts [list \
        [list ramp_rst_fall 0 [us 58.13] 1] \
        [list strobe_rise 0 [us 58.13] 0] \
        [list sense_rise 0 [us 58.13] 0] \
        {*}[decided_ramps [us 58.13] [us 98.1] 7] \
        [list window_rise 0 [us 98.1] 1] \
        [list done_rise 0 [us 98.1] 1]]
    set samples [list [dict create time [us 57.0] code 64 gain 3 window 1 ramp_rst 0]]
    for {set ramp 0} {$ramp < 7} {incr ramp} {
        set time [expr {[us 58.35] + $ramp * [us 5.6]}]
        lappend samples [dict create time [expr {$time + [us 0.2]}] gain 0 ramp_rst 1] \
            [dict create time [expr {$time + [us 3.0]}] gain 0 window 0 ramp_rst 0]
    }
    lappend samples [dict create time [us 98.0] code $code done 1 range_error $range_error gain 3 ramp_rst 1]
    dict set case samples $samples
    dict set case imaging [list [dict create after [us 52.13] end [imaging_end $case 64 3]]]
    return $case
}

# the trimmed code fused, an imaging ramp at x4 (gain_select 2), then a check accepted at 58.35 us,
# with its windows from 58.85 and 64.45 us
proc check_gain_case {name model} {
    set case [new_case $name $model ramp_go [list [list [us 52.13] [us 52.53]]] \
        check [list [list [us 58.13] [us 58.53]]] gain_select {0 2} stop [us 70.6]]
    lassign [known $case] code
    dict set case fuse [list 0 1 $code]
    lassign [known_check $case $code] pass below above
    if {!$pass} {
        error "the model's check of code $code fails"
    }
    dict set case counts [list \
        [list ramp_rst_fall 0 [us 58.13] 1] \
        [list strobe_rise 0 [us 58.13] 0] \
        [list sense_rise 0 [us 58.13] 0] \
        {*}[decided_ramps [us 58.13] [us 70.6] 2] \
        [list window_rise 0 [us 70.6] 1] \
        [list done_rise 0 [us 70.6] 1]]
    dict set case samples [list \
        [dict create time [us 58.1] code $code gain 2 done 0 check_pass 0 ramp_rst 1] \
        [dict create time [us 61.6] code $below gain 0 done 0 ramp_rst 0] \
        [dict create time [us 66.6] code $above gain 0 done 0 ramp_rst 0] \
        [dict create time [us 70.5] code $code gain 2 done 1 range_error 0 check_pass 1 ramp_rst 1]]
    dict set case imaging [list [dict create after [us 52.13] end [imaging_end $case $code 2]]]
    return $case
}

# an imaging ramp at x1 from 52.35 us, then a CDS pair at x1 from 58.35 us
proc window_case {name model} {
    set case [new_case $name $model ramp_go [list [list [us 52.13] [us 52.53]]] \
        cds_go [list [list [us 58.13] [us 58.53]]] stop [us 66.1]]
    dict set case counts [list \
        [list window_rise 0 [us 66.1] 3] \
        [list window_fall 0 [us 66.1] 3] \
        [list ramp_rst_fall 0 [us 66.1] 3] \
        [list strobe_rise 0 [us 66.1] 0]]
    dict set case samples [list \
        [dict create time [us 52.8] window 0 ramp_rst 1] \
        [dict create time [us 52.9] window 1 ramp_rst 0] \
        [dict create time [us 57.8] window 1 ramp_rst 0] \
        [dict create time [us 57.9] window 0 ramp_rst 0] \
        [dict create time [us 58.0] window 0 ramp_rst 1] \
        [dict create time [us 58.9] window 1 ramp_rst 0] \
        [dict create time [us 59.6] window 1 ramp_rst 0] \
        [dict create time [us 59.7] window 0 ramp_rst 1] \
        [dict create time [us 60.1] window 0 ramp_rst 1] \
        [dict create time [us 60.2] window 1 ramp_rst 0] \
        [dict create time [us 65.1] window 1 ramp_rst 0] \
        [dict create time [us 65.2] window 0 ramp_rst 0] \
        [dict create time [us 65.3] window 0 ramp_rst 1]]
    dict set case imaging [list [dict create after [us 52.13] end [imaging_end $case 64]]]
    dict set case pairs [list [pair_levels $case 64 0 [us 58.13]]]
    return $case
}

# imaging ramps at x2, x4, x4 (gain_select 3) and x1, accepted at 52.35, 58.35, 64.35 and 70.35 us
proc imaging_gain_case {name model} {
    set case [new_case $name $model \
        ramp_go [list [list [us 52.13] [us 52.53]] [list [us 58.13] [us 58.53]] [list [us 64.13] [us 64.53]] \
                     [list [us 70.13] [us 70.53]]] \
        gain_select [list 0 1 [us 56.0] 2 [us 62.0] 3 [us 68.0] 0] stop [us 76.6]]
    dict set case counts [list \
        [list ramp_rst_fall 0 [us 76.6] 4] \
        [list window_rise 0 [us 76.6] 4] \
        [list strobe_rise 0 [us 76.6] 0]]
    set imaging {}
    set samples {}
    foreach after {52.13 58.13 64.13 70.13} setting {1 2 3 0} {
        lappend imaging [dict create after [us $after] end [imaging_end $case 64 $setting]]
        lappend samples [dict create time [us [expr {$after + 3.0}]] gain $setting window 1 ramp_rst 0]
    }
    lappend samples [dict create time [us 76.5] code 64 gain 0 window 0 ramp_rst 1]
    dict set case imaging $imaging
    dict set case samples $samples
    return $case
}

# cases
set builders {
    {search_case search_bottom {c_ramp 12e-12 i0 2.793e-6}}
    {search_case search_low {c_ramp 11e-12 i0 2.35e-6 threshold 2e-3 b0 0.46 b6 31.2}}
    {search_case search_middle {c_ramp 10e-12 i0 1.797e-6 lambda0 0.01 lambda1 0.02}}
    {search_case search_high {c_ramp 9e-12 i0 1.451e-6 supply_gain0 0.1 vdd_nominal 1.75}}
    {search_case search_top {c_ramp 8.5e-12 i0 1.248e-6 release_step -2e-3 knee0 1.5 knee1 0.05 knee_width0 0.05}}
    {search_case above_range {c_ramp 6e-12 i0 2.0e-6}}
    {search_case below_range {c_ramp 14e-12 i0 1.2e-6}}
    {held_case held_requests {c_ramp 10e-12 i0 1.903e-6}}
    {reset_case reset_in_search {c_ramp 10.5e-12 i0 1.72e-6}}
    {fuse_case fuse_load {c_ramp 10e-12 i0 1.8e-6 lambda0 0.02} 37}
    {imaging_case imaging_after_search {c_ramp 10e-12 i0 1.7e-6}}
    {wait_case power_up_wait {c_ramp 10e-12 i0 1.85e-6}}
    {check_case check_trimmed {c_ramp 9.5e-12 i0 1.62e-6 lambda0 0.01} 0 1 {0 1}}
    {check_case check_one_below {c_ramp 11e-12 i0 2.1e-6 b3 3.9} -1 1 {0 1}}
    {check_case check_one_above {c_ramp 11e-12 i0 2.1e-6 b3 3.9} 1 1 {0 1}}
    {check_case check_two_below {c_ramp 11e-12 i0 2.1e-6 b3 3.9} -2 0 {0 0}}
    {check_case check_two_above {c_ramp 11e-12 i0 2.1e-6 b3 3.9} 2 0 {1 1}}
    {check_case check_code_0 {c_ramp 10e-12 i0 2.35e-6} -1 0 {0 1}}
    {check_case check_code_126 {c_ramp 10e-12 i0 1.458e-6} 0 0 {0 1}}
    {check_case check_code_127 {c_ramp 10e-12 i0 1.458e-6} 1 0 {0 1}}
    {search_check_case check_in_search {c_ramp 10e-12 i0 1.85e-6 threshold -1e-3}}
    {check_requests_case requests_in_check {c_ramp 9e-12 i0 1.57e-6}}
    {tester_case tester_sequence {c_ramp 10.5e-12 i0 2.0e-6 threshold 1e-3}}
    {pair_gain_case pair_gain_held {c_ramp 10e-12 i0 1.8e-6}}
    {search_pair_case pair_in_search {c_ramp 10e-12 i0 1.77e-6}}
    {pair_reset_case reset_in_pair {c_ramp 9.5e-12 i0 1.8e-6 lambda0 0.01}}
    {search_gain_case search_at_x4 {c_ramp 10e-12 i0 1.75e-6}}
    {check_gain_case check_at_x4 {c_ramp 10e-12 i0 1.83e-6}}
    {window_case window_edges {c_ramp 10e-12 i0 1.8e-6}}
    {imaging_gain_case imaging_gain {c_ramp 10e-12 i0 1.8e-6 share_x2 0.49 share_x4 0.26}}
}

# ngspice and d_cosim write their errors to stderr and go on, so any line there but a note voids the run
proc run_deck {path} {
    set base [file rootname $path]
    file delete -force $base.results
    set status [catch {exec ngspice -b $path > $base.log 2> $base.err} message]
    if {$status} {
        error "ngspice failed on [file tail $path]: $message"
    }
    set channel [open $base.err r]
    set errors [read $channel]
    close $channel
    foreach line [split $errors "\n"] {
        set line [string trim $line]
        if {$line ne "" && ![string match "Note: *" $line]} {
            error "ngspice on [file tail $path]: $line"
        }
    }
    logic_bench::read_results $base.results
}

set failures 0
set broken 0
foreach builder $builders {
    set name [lindex $builder 1]
    if {[catch {
        set case [{*}$builder]
        set results [run_deck [deck $case]]
        logic_bench::judge $results $case
    } reasons]} {
        set reasons [list "could not run: $reasons"]
        set broken 1
    }
    if {[llength $reasons] == 0} {
        puts "case $name: pass"
    } else {
        incr failures
        puts "case $name: FAIL [join $reasons {; }]"
    }
}
puts "failures = $failures"

# reset test in Icarus
set image [file join $run_dir reset_tb.vvp]
if {[catch {exec iverilog -g2012 -Wall -s reset_tb -o $image [file join $root rtl trim_search.sv] \
        [file join $root tests logic reset_tb.sv] 2>@1} message]} {
    abort "reset test does not compile: $message"
}
set status [catch {exec vvp -n $image 2>@1} output]
set channel [open [file join $run_dir reset_tb.log] w]
puts $channel $output
close $channel
if {![regexp -line {^unknown_outputs = (\d+)$} $output -> unknown_outputs]} {
    abort "reset test printed no count of unknown outputs: [string trim $output]"
}
puts "unknown_outputs = $unknown_outputs"

if {$status} {
    puts stderr "logic: reset test failed: [string trim $output]"
}
exit [expr {$broken || $status}]
