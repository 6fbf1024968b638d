# endpoint-fit ramp inl from 0.35 to 1.15 V of the fine ramp that the deck wrote

source [file join [file dirname [info script]] trace.tcl]

set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
set path [expr {$argc > 0 ? [lindex $argv 0] : [file join $folder ramp_fine.txt]}]

if {[catch {trace::endpoint_inl [trace::read $path] 0.35 1.15} inl]} {
    puts stderr "inl: $inl"
    exit 1
}
puts [format "inl_mv = %.4f" [expr {$inl * 1e3}]]
