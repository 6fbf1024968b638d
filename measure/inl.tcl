# endpoint-fit inl of the fine ramps that the deck wrote: the macro's from 0.35 to 1.15 V and from
# 0.31 to 1.19 V, the inl from 0.35 to 1.15 V of its difference from the macro without the comparator,
# and the inl of the ramps at gain x2 and x4 over their own ranges

source [file join [file dirname [info script]] trace.tcl]

set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
set path [expr {$argc > 0 ? [lindex $argv 0] : [file join $folder ramp_fine.txt]}]
set bare [expr {$argc > 1 ? [lindex $argv 1] : [file join $folder ramp_bare.txt]}]

# ramps at gain x2 and x4, over 0.3 V + (0.05 to 0.85 V) / gain; a command line of two ramps has none
set gain_ramps {}
foreach {gain name} {2 ramp_x2.txt 4 ramp_x4.txt} {
    set index [expr {$gain / 2 + 1}]
    if {$argc > $index} {
        lappend gain_ramps $gain [lindex $argv $index]
    } elseif {$argc == 0} {
        lappend gain_ramps $gain [file join $folder $name]
    }
}

if {[catch {
    set points [trace::read $path]
    set inl [trace::endpoint_inl $points 0.35 1.15]
    set full [trace::endpoint_inl $points 0.31 1.19]
    set bare_points [trace::read $bare]
    set unloaded [trace::endpoint_inl $bare_points 0.35 1.15]
    set comparator [trace::difference_inl $points $bare_points 0.35 1.15]
    set gain_inl {}
    foreach {gain ramp} $gain_ramps {
        set low [expr {0.3 + 0.05 / $gain}]
        set high [expr {0.3 + 0.85 / $gain}]
        lappend gain_inl $gain [trace::endpoint_inl [trace::read $ramp] $low $high]
    }
} message]} {
    puts stderr "inl: $message"
    exit 1
}
puts [format "inl_mv = %.4f" [expr {$inl * 1e3}]]
puts [format "full_inl_mv = %.4f" [expr {$full * 1e3}]]
puts [format "unloaded_inl_mv = %.4f" [expr {$unloaded * 1e3}]]
puts [format "comparator_inl_mv = %.4f" [expr {$comparator * 1e3}]]
foreach {gain value} $gain_inl {
    puts [format "inl_x%d_mv = %.4f" $gain [expr {$value * 1e3}]]
}
