package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root measure trace.tcl]
set cases [file join $root tests cases]
set scratch [makeDirectory trace_scratch]

# ramp from 0.3 to 1.2 V over 5 us, bowed by bow volts midway between its 0.35 and 1.15 V crossings
proc bowed_ramp {bow {offset 0.0} {count 2000}} {
    set slope 0.18e6
    set start [expr {0.05 / $slope}]
    set span [expr {0.8 / $slope}]
    set points {}
    for {set i 0} {$i <= $count} {incr i} {
        set time [expr {5e-6 * $i / $count}]
        set value [expr {0.3 + $slope * $time + $offset}]
        set fraction [expr {($time - $start) / $span}]
        if {$fraction > 0 && $fraction < 1} {
            set value [expr {$value + 4.0 * $bow * $fraction * (1 - $fraction)}]
        }
        lappend points [list $time $value]
    }
    return $points
}

proc write_trace {path points} {
    set channel [open $path w]
    foreach point $points {
        puts $channel [format " %.9e  %.9e" {*}$point]
    }
    close $channel
    return $path
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

test inl-1 {a bow of 0.4 mV reads 0.4 mV} {
    near [trace::endpoint_inl [bowed_ramp 0.4e-3] 0.35 1.15] 0.4e-3 0.004e-3
} 1

test inl-2 {a bow of the other sign reads the same size} {
    near [trace::endpoint_inl [bowed_ramp -0.4e-3] 0.35 1.15] 0.4e-3 0.004e-3
} 1

test inl-3 {a straight ramp reads zero, however it is offset} {
    near [trace::endpoint_inl [bowed_ramp 0.0 0.01] 0.35 1.15] 0.0 1e-9
} 1

test inl-4 {a step outside 0.35 to 1.15 V is left out} {
    set points [bowed_ramp 0.2e-3]
    lset points 5 1 0.33
    lset points end-3 1 1.19
    near [trace::endpoint_inl $points 0.35 1.15] 0.2e-3 0.004e-3
} 1

test inl-5 {the command prints the figure in millivolts} {
    set path [write_trace [file join $scratch ramp_fine.txt] [bowed_ramp 0.3e-3]]
    set output [exec tclsh [file join $root measure inl.tcl] $path]
    regexp {^inl_mv = ([0-9.]+)$} $output -> figure
    near $figure 0.3 0.003
} 1

test inl-6 {a ramp that never reaches 1.15 V fails} -body {
    set points {}
    for {set i 0} {$i < 100} {incr i} {
        lappend points [list [expr {$i * 1e-8}] [expr {0.3 + $i * 0.005}]]
    }
    trace::endpoint_inl $points 0.35 1.15
} -returnCodes error -match glob -result {*never rises through 1.15*}

test deviation-1 {a copy shifted by 0.2 mV reads 0.2 mV} {
    near [trace::deviation [bowed_ramp 0.0] [bowed_ramp 0.0 0.2e-3] 0.35 1.15] 0.2e-3 1e-7
} 1

test deviation-2 {a copy shifted down reads the same size} {
    near [trace::deviation [bowed_ramp 0.0] [bowed_ramp 0.0 -0.3e-3] 0.35 1.15] 0.3e-3 1e-7
} 1

test deviation-3 {a difference outside 0.35 to 1.15 V is left out} {
    set other [bowed_ramp 0.0]
    lset other 3 1 0.2
    near [trace::deviation [bowed_ramp 0.0] $other 0.35 1.15] 0.0 1e-9
} 1

test deviation-4 {the worst phase is printed in either order} {
    set clean [write_trace [file join $scratch clean.txt] [bowed_ramp 0.0]]
    set small [write_trace [file join $scratch small.txt] [bowed_ramp 0.0 0.1e-3]]
    set large [write_trace [file join $scratch large.txt] [bowed_ramp 0.0 -0.4e-3]]
    set figures {}
    foreach order [list [list $small $large] [list $large $small]] {
        set output [exec tclsh [file join $root measure deviation.tcl] $clean {*}$order]
        regexp {deviation_mv = ([0-9.]+)} $output -> figure
        lappend figures [near $figure 0.4 0.001]
    }
    set figures
} {1 1}

test deviation-5 {no rippled run fails} -body {
    exec tclsh [file join $root measure deviation.tcl] [file join $scratch clean.txt]
} -returnCodes error -match glob -result {*no rippled run*}

test read-1 {a missing file fails} -body {
    trace::read [file join $scratch absent.txt]
} -returnCodes error -match glob -result {*missing*}

test read-2 {a value that is not a number fails} -body {
    trace::read [file join $cases trace_garbled.txt]
} -returnCodes error -match glob -result {*line 3: not a number*}

test read-3 {a line without a value fails} -body {
    trace::read [file join $cases trace_one_column.txt]
} -returnCodes error -match glob -result {*expected time and value*}

test read-4 {time that runs backwards fails} -body {
    trace::read [file join $cases trace_time_backwards.txt]
} -returnCodes error -match glob -result {*does not increase*}

test read-5 {the inl command exits non-zero on a garbled file} -body {
    exec tclsh [file join $root measure inl.tcl] [file join $cases trace_garbled.txt]
} -returnCodes error -match glob -result {*not a number*}

cleanupTests
