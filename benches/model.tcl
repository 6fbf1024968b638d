# model bench: characterise the current path and the ramp node, fit the model, compare imaging ramps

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
set spread 16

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

# the kit buffer on the logic pins, from the standard-cell library
set library [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
if {[catch {open $library r} channel]} {
    fail "standard-cell netlist $library is missing"
}
set buffer [regexp -inline {\.subckt sky130_fd_sc_hd__buf_2 .*?\n\.ends} [read $channel]]
close $channel
if {$buffer eq ""} {
    fail "no sky130_fd_sc_hd__buf_2 in $library"
}
set channel [open [file join $dir standard_cells.spice] w]
puts $channel [lindex $buffer 0]
close $channel

set cells [join [list \
    ".include $env(SIGNOFF_HEADER)" \
    ".include $env(SIGNOFF_NETLIST)" \
    ".include [file join $dir standard_cells.spice]" \
    ".include [file join $root ip begonia_ramp.spice]"] "\n"]

# current at codes 0, 64 and 127, ramp held from 0.35 to 1.55 V, supply at its three levels
# Codes 0 and 127 need gmin stepping at every point of a dc sweep, so the supply's ends are swept coarsely.
set sweeps {}
foreach code {0 64 127} {
    foreach step {-1 0 1} {
        set supply [expr {$vdd + $step * $supply_step}]
        set increment [expr {$step == 0 ? 0.02 : 0.1}]
        append sweeps "alter vsupply dc = $supply\n[code_levels $code $supply]\n"
        append sweeps "dc vhold 0.35 1.55 $increment\nwrdata current_${code}_[expr {$step + 2}].txt i(vhold)\n"
    }
}
run_deck current "Begonia-Ramp model: current path with the ramp held

$cells
vsupply VDD 0 dc {vdd}
iiref VDD iref 2u
riref VDD iref 100meg
vvstart vstart 0 $vstart
vrst rst 0 0
vhold ramp 0 dc 0.75
[join [lmap index {0 1 2 3 4 5 6} {format "vcode%d code%d 0 dc 0" $index $index}] "\n"]
xcore VDD 0 iref vstart ramp rst code0 code1 code2 code3 code4 code5 code6 ramp_core

.control
cd $dir
$sweeps.endc
.end"

# imaging ramps of the macro without logic, sense gate open and no strobe
proc transistor_ramps {name codes} {
    global cells dir vdd root
    set runs ""
    foreach code $codes {
        append runs "[code_levels $code $vdd]\ntran 2n 5.6u 0 5n\n"
        append runs "wrdata ${name}_ramp_$code.txt v(ramp)\nwrdata ${name}_reset_$code.txt v(xdut.xcore.rst_int)\n"
    }
    run_deck $name "Begonia-Ramp model: imaging ramps of the transistors

$cells
.include [file join $root benches include column_load.spice]
vsupply VDD 0 dc {vdd}
.include [file join $root benches include ramp_sources.spice]

.control
cd $dir
alter @vsense\[pwl\] = \[ 0 0 6u 0 \]
alter @vstrobe\[pwl\] = \[ 0 0 6u 0 \]
save v(ramp) v(xdut.xcore.rst_int)
$runs.endc
.end"
}

proc model_ramps {name codes fit} {
    global dir vdd root osdi vstart
    set runs ""
    foreach code $codes {
        append runs "[code_levels $code $vdd]\ntran 2n 5.6u 0 5n\n"
        append runs "wrdata ${name}_ramp_$code.txt v(ramp)\nwrdata ${name}_reset_$code.txt v(rst)\n"
    }
    run_deck $name "Begonia-Ramp model: imaging ramps of the model

.param vdd=$vdd
vsupply VDD 0 dc {vdd}
vvstart vstart_source 0 $vstart
rvstart vstart_source vstart 100
vvref vref 0 1.2
vrst rst_source 0 pwl(0 {vdd} 0.5u {vdd} 0.5001u 0)
rrst rst_source rst 100
[join [lmap index {0 1 2 3 4 5 6} {format "vcode%d code%d 0 dc 0" $index $index}] "\n"]
.model ramp_model ramp_source [modelfit::instance_parameters $fit $vdd $vstart]
nsource VDD 0 ramp rst vstart vref decision code6 code5 code4 code3 code2 code1 code0 ramp_model

.control
pre_osdi $osdi
cd $dir
$runs.endc
.end"
}

# end voltages 5.0 us after each release
proc end_voltages {name codes} {
    global dir vdd
    set ends {}
    foreach code $codes {
        set ramp [trace::read [file join $dir ${name}_ramp_$code.txt]]
        set reset [trace::read [file join $dir ${name}_reset_$code.txt]]
        set release [modelfit::falling $reset [expr {$vdd / 2.0}]]
        dict set ends $code [trace::value_at $ramp [expr {$release + $modelfit::window}]]
    }
    return $ends
}

# characterisation and fit
if {[catch {
    set nominal {}
    set low {}
    set high {}
    foreach code {0 64 127} {
        dict set low $code [modelfit::read_sweep [file join $dir current_${code}_1.txt]]
        dict set nominal $code [modelfit::read_sweep [file join $dir current_${code}_2.txt]]
        dict set high $code [modelfit::read_sweep [file join $dir current_${code}_3.txt]]
    }
    set fit [modelfit::current_path $nominal $low $high [expr {2 * $supply_step}]]
} message]} {
    fail $message
}

transistor_ramps node {64}
if {[catch {
    set ramp [trace::read [file join $dir node_ramp_64.txt]]
    set reset [trace::read [file join $dir node_reset_64.txt]]
    set fit [modelfit::ramp_node $fit 64 $ramp [modelfit::falling $reset [expr {$vdd / 2.0}]]]
    set trimmed [modelfit::trimmed_code $fit $vref]
} message]} {
    fail $message
}

# separate transistor and model ramps around the trimmed code
set codes [lsort -integer -unique [list [expr {max(0, $trimmed - $spread)}] $trimmed [expr {min(127, $trimmed + $spread)}]]]
transistor_ramps transistor $codes
model_ramps model $codes $fit
if {[catch {
    set transistor [end_voltages transistor $codes]
    set model [end_voltages model $codes]
    set delta [modelfit::end_delta $transistor $model]
    set model_trace [trace::read [file join $dir model_ramp_$trimmed.txt]]
    set model_inl [trace::endpoint_inl $model_trace 0.35 1.15]
} message]} {
    fail $message
}

# parameters for the long records, one "name value" a line
set channel [open [file join $dir model_parameters.txt] w]
foreach key {a b lambda0 lambda1 knee0 knee1 knee_width supply_gain c_ramp start} {
    puts $channel "$key [dict get $fit $key]"
}
puts $channel "vdd_nominal $vdd"
puts $channel "trimmed_code $trimmed"
close $channel

foreach code $codes {
    puts [format "code %d: transistors %.4f V, model %.4f V" $code [dict get $transistor $code] [dict get $model $code]]
}
puts [format "trimmed_code = %d" $trimmed]
puts [format "law_a = %.5f" [dict get $fit a]]
puts [format "law_b = %.5f" [dict get $fit b]]
puts [format "lambda_ppm = %.1f" [expr {1e6 * ([dict get $fit lambda0] + [dict get $fit lambda1] * $trimmed / 128.0)}]]
puts [format "output_resistance_gohm = %.3f" [expr {1e-9 / (([dict get $fit lambda0] + [dict get $fit lambda1] * $trimmed / 128.0) * [modelfit::law_current $fit $trimmed])}]]
puts [format "knee_v = %.4f" [expr {[dict get $fit knee0] + [dict get $fit knee1] * $trimmed / 128.0}]]
puts [format "knee_width_mv = %.2f" [expr {1e3 * [dict get $fit knee_width]}]]
puts [format "supply_gain_pct = %.4f" [expr {100.0 * [dict get $fit supply_gain]}]]
puts [format "c_ramp_pf = %.4f" [expr {1e12 * [dict get $fit c_ramp]}]]
puts [format "start_mv = %.3f" [expr {1e3 * [dict get $fit start]}]]
puts [format "model_inl_mv = %.4f" [expr {1e3 * $model_inl}]]
puts [format "end_delta_mv = %.4f" [expr {1e3 * $delta}]]
