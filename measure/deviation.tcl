# largest ramp deviation of the rippled or stepped runs from the clean run, 0.35 to 1.15 V, and at
# gain x4 over its own range, 0.3125 to 0.5125 V

source [file join [file dirname [info script]] trace.tcl]

# worst deviation of the rippled runs from the clean one, each phase printed
proc worst_deviation {clean rippled low high} {
    if {[llength $rippled] == 0} {
        error "no rippled or stepped run was written"
    }
    set reference [trace::read $clean]
    set worst 0.0
    foreach path $rippled {
        set deviation [trace::deviation $reference [trace::read $path] $low $high]
        puts [format "phase run %s: %.4f mV" [file tail $path] [expr {$deviation * 1e3}]]
        if {$deviation > $worst} {
            set worst $deviation
        }
    }
    return $worst
}

# a command line gives the x1 runs alone, the deck's folder both gains, or with --step the
# supply-step runs
set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
set sets {}
if {$argv eq "--step"} {
    lappend sets step_deviation_mv [file join $folder ramp_clean.txt] \
        [lsort [glob -nocomplain -directory $folder ramp_step_*]] 0.35 1.15
} elseif {$argc > 0} {
    lappend sets deviation_mv [lindex $argv 0] [lrange $argv 1 end] 0.35 1.15
} else {
    lappend sets deviation_mv [file join $folder ramp_clean.txt] \
        [lsort [glob -nocomplain -directory $folder ramp_ripple_*]] 0.35 1.15
    lappend sets deviation_x4_mv [file join $folder ramp_x4_clean.txt] \
        [lsort [glob -nocomplain -directory $folder ramp_x4_ripple_*]] 0.3125 0.5125
}

set figures {}
foreach {name clean rippled low high} $sets {
    if {[catch {worst_deviation $clean $rippled $low $high} result]} {
        puts stderr "deviation: $name: $result"
        exit 1
    }
    lappend figures $name $result
}
foreach {name value} $figures {
    puts [format "%s = %.4f" $name [expr {$value * 1e3}]]
}
