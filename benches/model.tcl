# model bench: characterise the blocks, fit the model, compare imaging ramps of the model and the transistors

set root [pwd]
source [file join $root measure trace.tcl]
source [file join $root model fit.tcl]

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD} {
    if {![info exists env($name)]} {
        puts stderr "model bench: $name is not set"
        exit 1
    }
}
set dir $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)
set osdi [file join $root build model ramp_source.osdi]
set supply_step 0.05
set vref 1.2
set vstart 0.3
set held 0.75
set codes_compared {8 32 64 96 120}
set coupling_frequency 20e6
set node_frequency 100e3
set node_levels {0.35 0.75 1.15}
set ripple 0.05

proc fail {message} {
    puts stderr "model bench: $message"
    exit 1
}

proc run_deck {name text} {
    global dir
    set path [file join $dir $name.sp]
    set channel [open $path w]
    puts $channel $text
    close $channel
    if {[catch {exec ngspice -b $path > [file join $dir $name.log] 2>@1} message]} {
        fail "ngspice failed on $name.sp, see $name.log: $message"
    }
    set channel [open [file join $dir $name.log] r]
    set log [read $channel]
    close $channel
    if {[regexp -line {^(Error|ERROR).*$} $log line]} {
        fail "$name.log: $line"
    }
}

proc code_levels {code supply} {
    set lines {}
    for {set index 0} {$index < 7} {incr index} {
        set level [expr {($code >> $index) & 1 ? $supply : 0}]
        lappend lines "alter vcode$index dc = $level"
    }
    return [join $lines "\n"]
}

proc code_sources {} {
    join [lmap index {0 1 2 3 4 5 6} {format "vcode%d code%d 0 dc 0" $index $index}] "\n"
}

proc in_file {name} {
    global dir
    file join $dir $name
}

# the kit cells on the logic pins and the gain decode, from the standard-cell library
set library [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
if {[catch {open $library r} channel]} {
    fail "standard-cell netlist $library is missing"
}
set text [read $channel]
close $channel
set channel [open [in_file standard_cells.spice] w]
foreach cell {buf_2 inv_2 nor2_2} {
    set subcircuit [regexp -inline "\\.subckt sky130_fd_sc_hd__$cell .*?\n\\.ends" $text]
    if {$subcircuit eq ""} {
        close $channel
        fail "no sky130_fd_sc_hd__$cell in $library"
    }
    puts $channel [lindex $subcircuit 0]
}
close $channel

set cells [join [list \
    ".include $env(SIGNOFF_HEADER)" \
    ".include $env(SIGNOFF_NETLIST)" \
    ".include [in_file standard_cells.spice]" \
    ".include [file join $root ip begonia_ramp.spice]" \
    ".include [file join $root benches include column_load.spice]"] "\n"]

# the held ramp at codes 0 and 127 needs gmin stepping at every point under signoff's start-up file,
# about 0.5 s a point, and a nodeset near the solution avoids it
set nodeset_iref 1.12
set nodeset_dac [expr {$vdd - 0.8}]

# current path: ramp_core with the ramp held, reset switch open
# the line from 0.35 to 1.15 V in 50 mV steps, then 20 mV steps up to VDD - 0.1 V for the knee
set top [format %.3f [expr {$vdd - 0.1}]]
set knee_start [format %.3f [expr {$top - 0.02 * floor(($top - 1.16) / 0.02 + 1e-6)}]]
set weight_codes {0 1 2 4 8 16 32 64 127}
set path_codes {0 64 127}
set runs ""
foreach code $weight_codes {
    append runs "[code_levels $code $vdd]\nop\nlet current_$code = i(vhold)\nprint current_$code >> currents.txt\n"
}
# gain x2 and x4 at code 64, for the share of the segments left on
append runs "[code_levels 64 $vdd]\nalter vgain0 dc = $vdd\nop\nlet gain_x2 = i(vhold)\nprint gain_x2 >> currents.txt\n"
append runs "alter vgain0 dc = 0\nalter vgain1 dc = $vdd\nop\nlet gain_x4 = i(vhold)\nprint gain_x4 >> currents.txt\n"
append runs "alter vgain1 dc = 0\n"
foreach code $path_codes {
    foreach {name supply} [list low [expr {$vdd - $supply_step}] high [expr {$vdd + $supply_step}]] {
        append runs "alter vsupply dc = $supply\n[code_levels $code $supply]\nop\n"
        append runs "let ${name}_$code = i(vhold)\nprint ${name}_$code >> currents.txt\n"
    }
}
append runs "alter vsupply dc = $vdd\n"
foreach code $path_codes {
    append runs "[code_levels $code $vdd]\ndc vhold 0.35 1.15 0.05\nwrdata line_$code.txt i(vhold)\n"
    append runs "dc vhold $knee_start $top 0.02\nwrdata knee_$code.txt i(vhold)\n"
    append runs "ac lin 1 $coupling_frequency $coupling_frequency\n"
    append runs "let coupling_$code = imag(i(vhold))\nprint coupling_$code >> currents.txt\n"
}
file delete [in_file currents.txt]
run_deck current "Begonia-Ramp model: current path with the ramp held

$cells
vsupply VDD 0 dc {vdd} ac 1
iiref VDD iref 2u
riref VDD iref 100meg
vvstart vstart 0 $vstart
vrst rst 0 0
vhold ramp 0 dc $held
[code_sources]
vgain0 gain0 0 0
vgain1 gain1 0 0
xcore VDD 0 iref vstart ramp rst code0 code1 code2 code3 code4 code5 code6 gain0 gain1 ramp_core
.nodeset v(iref)=$nodeset_iref v(xcore.dac_out)=$nodeset_dac

.control
cd $dir
$runs.endc
.end"

if {[catch {
    set values [modelfit::read_values [in_file currents.txt]]
    set currents {}
    foreach code $weight_codes {
        dict set currents $code [modelfit::value $values current_$code]
    }
    set fit [modelfit::trim_law $currents]
    set fit [dict merge $fit [modelfit::gain_shares [dict get $currents 64] \
        [modelfit::value $values gain_x2] [modelfit::value $values gain_x4]]]

    set sweeps {}
    set nominal {}
    set low {}
    set high {}
    set imaginary {}
    foreach code $path_codes {
        dict set sweeps $code [concat [modelfit::read_sweep [in_file line_$code.txt]] \
            [modelfit::read_sweep [in_file knee_$code.txt]]]
        dict set nominal $code [dict get $currents $code]
        dict set low $code [modelfit::value $values low_$code]
        dict set high $code [modelfit::value $values high_$code]
        dict set imaginary $code [modelfit::value $values coupling_$code]
    }
    set fit [dict merge $fit [modelfit::output_path $sweeps $vdd]]
    set fit [dict merge $fit [modelfit::supply_gain $nominal $low $high [expr {2 * $supply_step}]]]
    set fit [dict merge $fit [modelfit::supply_coupling $imaginary $coupling_frequency]]
} message]} {
    fail $message
}

# ramp node: the whole macro and the column load, reset switch and sense gate open, code 64
set runs "[code_levels 64 $vdd]\n"
foreach level $node_levels {
    set name [format "node_%d" [expr {round($level * 1000)}]]
    append runs "alter vhold dc = $level\nac lin 1 $node_frequency $node_frequency\n"
    append runs "let $name = imag(i(vhold))\nprint $name >> node.txt\n"
}
file delete [in_file node.txt]
run_deck node "Begonia-Ramp model: ramp node capacitance

$cells
vsupply VDD 0 dc {vdd}
iiref VDD iref 2u
riref VDD iref 100meg
vvstart vstart_source 0 $vstart
rvstart vstart_source vstart 100
vvref vref_source 0 $vref
rvref vref_source vref 1k
vrst rst 0 0
vsense sense 0 0
vstrobe strobe 0 0
vhold ramp 0 dc $held ac 1
[code_sources]
vgain0 gain0 0 0
vgain1 gain1 0 0
xdut VDD 0 iref vstart vref ramp rst sense strobe code0 code1 code2 code3 code4 code5 code6 cmp gain0 gain1
+ begonia_ramp
xcolumns ramp 0 column_load
ccmp cmp 0 5f
.nodeset v(iref)=$nodeset_iref v(xdut.xcore.dac_out)=$nodeset_dac

.control
cd $dir
$runs.endc
.end"

if {[catch {
    set values [modelfit::read_values [in_file node.txt]]
    set imaginary {}
    foreach level $node_levels {
        dict set imaginary $level [modelfit::value $values [format "node_%d" [expr {round($level * 1000)}]]]
    }
    set fit [dict merge $fit [modelfit::capacitance $imaginary $node_frequency]]
} message]} {
    fail $message
}

# reset switch with the array, the column load and the code-64 current, through one release
set lambda64 [expr {[dict get $fit lambda0] + [dict get $fit lambda1] * 0.5}]
set start_current [expr {[modelfit::law_current $fit 64] * (1.0 - $lambda64 * ($vstart - $modelfit::v_mid))}]
run_deck release "Begonia-Ramp model: release of the reset switch

$cells
vsupply VDD 0 dc {vdd}
vvstart vstart_source 0 $vstart
rvstart vstart_source vstart 100
vrst rst_source 0 pwl(0 {vdd} 0.5u {vdd} 0.5001u 0)
rrst rst_source rst 100
xbuffer rst 0 0 VDD VDD rst_int sky130_fd_sc_hd__buf_2
xswitch ramp vstart rst_int 0 reset_switch
xcap ramp 0 ramp_cap
xcolumns ramp 0 column_load
icharge VDD ramp $start_current
* wire loads as in ramp_core
cwire_ramp ramp 0 20f
cwire_vstart vstart 0 10f
cwire_rst rst_int 0 5f

.control
cd $dir
save v(ramp) v(vstart) v(rst_int)
tran 0.5n 1u 0 1n
wrdata release_ramp.txt v(ramp)
wrdata release_gate.txt v(rst_int)
wrdata release_vstart.txt v(vstart)
.endc
.end"

if {[catch {
    set reset [modelfit::reset_switch [trace::read [in_file release_ramp.txt]] \
        [trace::read [in_file release_gate.txt]] [trace::read [in_file release_vstart.txt]] $start_current $vdd]
    set fit [dict merge $fit [dict filter $reset key reset_resistance release_step]]
} message]} {
    fail $message
}

# model instances with their own start source resistance, code pins on the rails, gain at x1
proc model_instance {name code supply} {
    set pins {}
    for {set index 6} {$index >= 0} {incr index -1} {
        lappend pins [expr {($code >> $index) & 1 ? $supply : "0"}]
    }
    return "rvstart_$name vstart vstart_$name 100\nn$name $supply 0 ramp_$name rst vstart_$name vref decision_$name [join $pins] 0 0 ramp_model"
}

proc model_deck {name title instances runs} {
    global vdd vstart vref osdi dir fit
    run_deck $name "Begonia-Ramp model: $title

vsupply VDD 0 dc $vdd
vvstart vstart 0 $vstart
vvref vref 0 $vref
vrst rst_source 0 pwl(0 $vdd 0.5u $vdd 0.5001u 0)
rrst rst_source rst 100
.model ramp_model ramp_source [modelfit::instance_parameters $fit $vdd]
$instances

.control
pre_osdi $osdi
cd $dir
$runs.endc
.end"
}

# end of every code on the model, and the code that a search finds
set instances {}
set runs "tran 2n 5.6u 0 5n\nmeas tran release when v(rst)=[expr {$vdd / 2.0}] fall=1\nlet finish = release + $modelfit::window\n"
for {set code 0} {$code < 128} {incr code} {
    lappend instances [model_instance $code $code VDD]
    append runs "meas tran end_$code find v(ramp_$code) at=\$&finish\nprint end_$code >> model_ends_raw.txt\n"
}
file delete [in_file model_ends_raw.txt]
model_deck sweep "end of window of every code" [join $instances "\n"] $runs

if {[catch {
    set values [modelfit::read_values [in_file model_ends_raw.txt]]
    set ends {}
    for {set code 0} {$code < 128} {incr code} {
        dict set ends $code [modelfit::value $values end_$code]
    }
    lassign [modelfit::trimmed_code $ends $vref] trimmed in_range
} message]} {
    fail $message
}
set channel [open [in_file model_ends.txt] w]
dict for {code volts} $ends {
    puts $channel [format "%d %.6f" $code $volts]
}
close $channel
set codes [lsort -integer -unique [concat $codes_compared $trimmed]]

# ripple on VDD: 50 mV p-p at 20 MHz with 1 ns edges, the operating point at its mean, each rst release
# in the middle of a low level
proc ripple_source {name node} {
    global vdd ripple
    set high [expr {$vdd + $ripple / 2.0}]
    set low [expr {$vdd - $ripple / 2.0}]
    return "$name $node 0 dc $vdd pwl(0 $vdd 0.5n $high 1n $high 25n $high 26n $low 50n $low 51n $high) r=1n td=12n"
}

# imaging ramps of the macro without logic, sense gate open and no strobe
proc transistor_ramps {name supply codes analysis} {
    global cells dir vdd root
    set runs ""
    foreach code $codes {
        append runs "[code_levels $code $vdd]\n$analysis\n"
        append runs "wrdata ${name}_ramp_$code.txt v(ramp)\nwrdata ${name}_reset_$code.txt v(xdut.xcore.rst_int)\n"
    }
    run_deck $name "Begonia-Ramp model: imaging ramps of the transistors

$cells
$supply
.include [file join $root benches include ramp_sources.spice]

.control
cd $dir
alter @vsense\[pwl\] = \[ 0 0 6u 0 \]
alter @vstrobe\[pwl\] = \[ 0 0 6u 0 \]
save v(ramp) v(xdut.xcore.rst_int)
$runs.endc
.end"
}

# a clean ramp is as accurate with 10 ns steps as with 2 ns (0.001 mV at its end and in its INL), but the
# rippled one needs 2 ns between the edges, or its deviation reads 0.01 mV high.
transistor_ramps transistor "vsupply VDD 0 dc {vdd}" $codes "tran 2n 5.6u 0 10n"
transistor_ramps transistor_ripple [ripple_source vsupply VDD] $trimmed "tran 1n 5.6u 0 2n"

set instances {}
set runs "tran 1n 5.6u 0 2n\nwrdata model_reset.txt v(rst)\n"
foreach code $codes {
    lappend instances [model_instance $code $code VDD]
    append runs "wrdata model_ramp_$code.txt v(ramp_$code)\n"
}
lappend instances [ripple_source vsupply_ripple VDD_ripple] [model_instance ripple $trimmed VDD_ripple]
append runs "wrdata model_ripple_ramp_$trimmed.txt v(ramp_ripple)\n"
model_deck model "imaging ramps of the model" [join $instances "\n"] $runs

# end voltages 5.0 us after each release
proc end_voltage {ramp reset} {
    global vdd
    set release [trace::falling [trace::read $reset] [expr {$vdd / 2.0}]]
    trace::value_at [trace::read $ramp] [expr {$release + $modelfit::window}]
}

if {[catch {
    set transistor {}
    set model {}
    foreach code $codes {
        dict set transistor $code [end_voltage [in_file transistor_ramp_$code.txt] [in_file transistor_reset_$code.txt]]
        dict set model $code [end_voltage [in_file model_ramp_$code.txt] [in_file model_reset.txt]]
    }
    set delta [modelfit::end_delta $transistor $model]
    set transistor_clean [trace::read [in_file transistor_ramp_$trimmed.txt]]
    set transistor_rippled [trace::read [in_file transistor_ripple_ramp_$trimmed.txt]]
    set model_clean [trace::read [in_file model_ramp_$trimmed.txt]]
    set model_rippled [trace::read [in_file model_ripple_ramp_$trimmed.txt]]
} message]} {
    fail $message
}

# figures over 0.35 to 1.15 V at the trimmed code, the ripple's deviation read at the rippled run's own
# time points, which crowd at the supply's edges
# a trimmed ramp that misses the range (a fit that trims at a range end) leaves these figures out and
# their rows fail, while the end voltages are still printed and judged.
set ranged {}
set unmeasured {}
foreach {name script} {
    model_inl {trace::endpoint_inl $model_clean 0.35 1.15}
    inl_delta {trace::difference_inl $transistor_clean $model_clean 0.35 1.15}
    transistor_ripple {trace::deviation $transistor_rippled $transistor_clean 0.35 1.15}
    model_ripple {trace::deviation $model_rippled $model_clean 0.35 1.15}
} {
    if {[catch $script value]} {
        lappend unmeasured $name $value
    } else {
        dict set ranged $name $value
    }
}

# parameters for the long records, one "name value" a line
set channel [open [in_file model_parameters.txt] w]
dict for {key value} $fit {
    puts $channel "$key $value"
}
puts $channel "vdd_nominal $vdd"
puts $channel "trimmed_code $trimmed"
close $channel

foreach code $codes {
    puts [format "code %d: transistors %.4f V, model %.4f V" $code [dict get $transistor $code] [dict get $model $code]]
}
if {!$in_range} {
    puts "the model's search ends at code $trimmed without a change of decision"
}
set fraction [expr {$trimmed / 128.0}]
set lambda [expr {[dict get $fit lambda0] + [dict get $fit lambda1] * $fraction}]
puts [format "trimmed_code = %d" $trimmed]
puts [format "law_i0_ua = %.5f" [expr {1e6 * [dict get $fit i0]}]]
puts [format "law_a = %.5f" [dict get $fit a]]
puts [format "share_x2 = %.6f" [dict get $fit share_x2]]
puts [format "share_x4 = %.6f" [dict get $fit share_x4]]
for {set bit 0} {$bit < 7} {incr bit} {
    puts [format "law_b%d = %.5f" $bit [dict get $fit b$bit]]
}
puts [format "superposition_pa = %.2f" [expr {1e12 * [dict get $fit superposition]}]]
puts [format "lambda_ppm = %.1f" [expr {1e6 * $lambda}]]
puts [format "output_resistance_gohm = %.3f" [expr {1e-9 / ($lambda * [modelfit::law_current $fit $trimmed])}]]
puts [format "knee_v = %.4f" [expr {[dict get $fit knee0] + [dict get $fit knee1] * $fraction}]]
puts [format "knee_width_mv = %.2f" [expr {1e3 * ([dict get $fit knee_width0] + [dict get $fit knee_width1] * $fraction)}]]
puts [format "supply_gain_pct = %.4f" [expr {100.0 * ([dict get $fit supply_gain0] + [dict get $fit supply_gain1] * $fraction)}]]
puts [format "supply_coupling_ff = %.3f" [expr {1e15 * ([dict get $fit supply_coupling0] + [dict get $fit supply_coupling1] * $fraction)}]]
puts [format "c_ramp_pf = %.4f" [expr {1e12 * [dict get $fit c_ramp]}]]
puts [format "c_change_ff = %.3f" [expr {1e15 * ([modelfit::capacitance_at $fit 1.15] - [modelfit::capacitance_at $fit 0.35])}]]
puts [format "reset_resistance_ohm = %.1f" [dict get $fit reset_resistance]]
puts [format "start_mv = %.3f" [expr {1e3 * [dict get $reset start]}]]
puts [format "release_step_mv = %.4f" [expr {1e3 * [dict get $fit release_step]}]]
if {[dict exists $ranged transistor_ripple] && [dict exists $ranged model_ripple]} {
    set transistor_ripple [dict get $ranged transistor_ripple]
    set model_ripple [dict get $ranged model_ripple]
    puts [format "ripple_transistor_mv = %.4f" [expr {1e3 * $transistor_ripple}]]
    puts [format "ripple_model_mv = %.4f" [expr {1e3 * $model_ripple}]]
    puts [format "ripple_delta_mv = %.4f" [expr {1e3 * abs($model_ripple - $transistor_ripple)}]]
}
if {[dict exists $ranged inl_delta]} {
    puts [format "inl_delta_mv = %.4f" [expr {1e3 * [dict get $ranged inl_delta]}]]
}
if {[dict exists $ranged model_inl]} {
    puts [format "model_inl_mv = %.4f" [expr {1e3 * [dict get $ranged model_inl]}]]
}
puts [format "end_delta_mv = %.4f" [expr {1e3 * $delta}]]
foreach {name message} $unmeasured {
    puts stderr "model bench: no $name at code $trimmed: $message"
}
