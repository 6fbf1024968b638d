# largest ramp deviation of the rippled runs from the clean run, 0.35 to 1.15 V

source [file join [file dirname [info script]] trace.tcl]

set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
if {$argc > 0} {
    set clean [lindex $argv 0]
    set rippled [lrange $argv 1 end]
} else {
    set clean [file join $folder ramp_clean.txt]
    set rippled [lsort [glob -nocomplain -directory $folder ramp_ripple_*]]
}

if {[llength $rippled] == 0} {
    puts stderr "deviation: no rippled run was written"
    exit 1
}
set status [catch {
    set reference [trace::read $clean]
    set worst 0.0
    foreach path $rippled {
        set deviation [trace::deviation $reference [trace::read $path] 0.35 1.15]
        puts [format "phase run %s: %.4f mV" [file tail $path] [expr {$deviation * 1e3}]]
        if {$deviation > $worst} {
            set worst $deviation
        }
    }
} message]
if {$status} {
    puts stderr "deviation: $message"
    exit 1
}
puts [format "deviation_mv = %.4f" [expr {$worst * 1e3}]]
