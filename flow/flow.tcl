set flow_dir [file dirname [file normalize [info script]]]
set root [file dirname $flow_dir]
source [file join $flow_dir flow_report.tcl]

set corners {slow fast}
set stage_path {sky130hd trim_search base}

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

proc log_tail {path lines} {
    if {[catch {open $path r} channel]} {
        return ""
    }
    set text [split [string trimright [read $channel]] "\n"]
    close $channel
    return [join [lrange $text end-[expr {$lines - 1}] end] "\n"]
}

# work folder
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set base [file normalize $env(SIGNOFF_DIR)]
} else {
    set base [file join $root build flow]
}
set work [file join $base orfs]
set log [file join $base flow.log]

# flow and kit
foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists env($name)] || $env($name) eq ""} {
        fail "$name is not set"
    }
}
set makefile [file join $env(FLOW_HOME) Makefile]
if {![file isfile $makefile]} {
    fail "no flow Makefile at $makefile"
}
set liberty [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib]
if {![file isdirectory $liberty]} {
    fail "no standard-cell Liberty at $liberty"
}

# run
# the flow must not join the job server of a parallel make that started this script
file delete -force $work
file mkdir $work
foreach name {MAKEFLAGS MFLAGS MAKELEVEL} {
    unset -nocomplain env($name)
}
cd $work
set command [list make -f $makefile DESIGN_CONFIG=[file join $flow_dir config.mk] WORK_HOME=$work]
if {[catch {exec {*}$command >& $log}]} {
    puts stderr [log_tail $log 20]
    fail "the flow stopped, see $log"
}

# finished design
set results [file join $work results {*}$stage_path]
set logs [file join $work logs {*}$stage_path]
set reports [file join $work reports {*}$stage_path]
foreach name {6_final.odb 6_final.gds} {
    if {![file isfile [file join $results $name]]} {
        fail "the flow left no $name in $results"
    }
}

# figures
set route_metrics [file join $logs 5_2_route.json]
set final_metrics [file join $logs 6_report.json]
set corner_report [file join $reports 6_corner_slack.rpt]
if {[catch {flow_report::figures $route_metrics $final_metrics $corner_report $corners} figures]} {
    fail $figures
}
foreach {name value} $figures {
    puts "$name = $value"
}
