# end-of-window voltage of all 128 codes on the fitted model, one imaging ramp each in one transient
# usage: tclsh model/sweep.tcl PARAMETERS WORK_FOLDER TABLE

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root measure trace.tcl]
source [file join $root model fit.tcl]

if {$argc != 3} {
    puts stderr "usage: tclsh model/sweep.tcl PARAMETERS WORK_FOLDER TABLE"
    exit 1
}
lassign $argv parameter_path work table

if {[catch {
    set fit [modelfit::read_parameters $parameter_path]
    set vdd [dict get $fit vdd_nominal]
    set vstart 0.3
    file mkdir $work

    # one model instance a code, code pins tied to the rails
    set instances ""
    set saves ""
    for {set code 0} {$code < 128} {incr code} {
        set pins {}
        for {set index 6} {$index >= 0} {incr index -1} {
            lappend pins [expr {($code >> $index) & 1 ? "VDD" : "0"}]
        }
        append instances "nsource$code VDD 0 ramp$code rst vstart vref decision$code [join $pins " "] ramp_model\n"
        append saves "wrdata sweep_ramp_$code.txt v(ramp$code)\n"
    }

    set deck [file join $work sweep.sp]
    set channel [open $deck w]
    puts $channel "Begonia-Ramp model: end of window of every code

vsupply VDD 0 dc $vdd
* every instance resets to one start source, so the source has no resistance of its own
vvstart vstart 0 $vstart
vvref vref 0 1.2
vrst rst_source 0 pwl(0 $vdd 0.5u $vdd 0.5001u 0)
rrst rst_source rst 100
.model ramp_model ramp_source [modelfit::instance_parameters $fit $vdd $vstart]
$instances
.control
pre_osdi [file join $root build model ramp_source.osdi]
cd [file normalize $work]
tran 5n 5.6u 0 5n
wrdata sweep_reset.txt v(rst)
$saves.endc
.end"
    close $channel
    exec ngspice -b $deck > [file join $work sweep.log] 2>@1

    set reset [trace::read [file join $work sweep_reset.txt]]
    set finish [expr {[modelfit::falling $reset [expr {$vdd / 2.0}]] + $modelfit::window}]
    set channel [open $table w]
    for {set code 0} {$code < 128} {incr code} {
        set ramp [trace::read [file join $work sweep_ramp_$code.txt]]
        puts $channel [format "%d %.6f" $code [trace::value_at $ramp $finish]]
    }
    close $channel
} message]} {
    puts stderr "model sweep: $message"
    exit 1
}
