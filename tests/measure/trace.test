package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root measure trace.tcl]
set cases [file join $root tests cases]
set scratch [makeDirectory trace_scratch]

# ramp from 0.3 to 1.2 V over 5 us, bowed by bow volts midway between its low and high crossings
proc bowed_ramp {bow {offset 0.0} {count 2000} {low 0.35} {high 1.15}} {
    set slope 0.18e6
    set start [expr {($low - 0.3) / $slope}]
    set span [expr {($high - $low) / $slope}]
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

proc write_trace_text {name text} {
    global scratch
    set path [file join $scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# a straight ramp of the macro without its comparator, for the cases that read the macro's own
set straight [write_trace [file join $scratch ramp_straight.txt] [bowed_ramp 0.0]]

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
    set output [exec tclsh [file join $root measure inl.tcl] $path $straight]
    regexp -line {^inl_mv = ([0-9.]+)$} $output -> figure
    near $figure 0.3 0.003
} 1

test inl-6 {a ramp that never reaches 1.15 V fails} -body {
    set points {}
    for {set i 0} {$i < 100} {incr i} {
        lappend points [list [expr {$i * 1e-8}] [expr {0.3 + $i * 0.005}]]
    }
    trace::endpoint_inl $points 0.35 1.15
} -returnCodes error -match glob -result {*never rises through 1.15*}

test inl-7 {the command prints the inl from 0.31 to 1.19 V} {
    set path [write_trace [file join $scratch ramp_full.txt] [bowed_ramp -0.25e-3 0.0 2000 0.31 1.19]]
    set output [exec tclsh [file join $root measure inl.tcl] $path $straight]
    regexp -line {^full_inl_mv = ([0-9.]+)$} $output -> figure
    near $figure 0.25 0.003
} 1

test inl-8 {a bend above 1.15 V shows in the wider range alone} {
    set points [bowed_ramp 0.0]
    set bent {}
    foreach point $points {
        lassign $point time value
        if {$value > 1.16} {
            set value [expr {$value - 0.5e-3}]
        }
        lappend bent [list $time $value]
    }
    set path [write_trace [file join $scratch ramp_bent.txt] $bent]
    set output [exec tclsh [file join $root measure inl.tcl] $path $straight]
    regexp -line {^inl_mv = ([0-9.]+)$} $output -> inl
    regexp -line {^full_inl_mv = ([0-9.]+)$} $output -> full
    list [near $inl 0.0 1e-6] [expr {$full > 0.4 && $full < 0.6}]
} {1 1}

test inl-9 {the comparator's share is the inl of the difference, in either order} {
    set loaded [write_trace [file join $scratch loaded.txt] [bowed_ramp 0.3e-3]]
    set unloaded [write_trace [file join $scratch unloaded.txt] [bowed_ramp 0.1e-3]]
    set figures {}
    foreach order [list [list $loaded $unloaded] [list $unloaded $loaded]] {
        set output [exec tclsh [file join $root measure inl.tcl] {*}$order]
        regexp -line {^comparator_inl_mv = ([0-9.]+)$} $output -> figure
        lappend figures [near $figure 0.2 0.003]
    }
    set figures
} {1 1}

test inl-11 {bows of opposite sign add in the comparator's share} {
    set loaded [write_trace [file join $scratch loaded_up.txt] [bowed_ramp 0.1e-3]]
    set unloaded [write_trace [file join $scratch unloaded_down.txt] [bowed_ramp -0.1e-3]]
    set output [exec tclsh [file join $root measure inl.tcl] $loaded $unloaded]
    regexp -line {^comparator_inl_mv = ([0-9.]+)$} $output -> figure
    near $figure 0.2 0.003
} 1

test inl-12 {an offset and a slope change between the two ramps are not inl} {
    set tilted {}
    foreach point [bowed_ramp 0.0 0.002] {
        lassign $point time value
        lappend tilted [list $time [expr {$value + 400.0 * $time}]]
    }
    set points [bowed_ramp 0.15e-3]
    near [trace::difference_inl $points $tilted 0.35 1.15] 0.15e-3 0.003e-3
} 1

test inl-10 {a missing ramp of the macro without its comparator fails} -body {
    exec tclsh [file join $root measure inl.tcl] [file join $scratch loaded.txt] [file join $scratch absent.txt]
} -returnCodes error -match glob -result {*missing*}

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
} -returnCodes error -match glob -result {*no rippled or stepped run*}

test deviation-10 {the step runs in the deck's folder give the worst step in either order} {
    set figures {}
    foreach {down up} {0.15e-3 -0.45e-3 -0.45e-3 0.15e-3} {
        set folder [file join $scratch step_$down]
        file mkdir $folder
        write_trace [file join $folder ramp_clean.txt] [bowed_ramp 0.0]
        write_trace [file join $folder ramp_step_down.txt] [bowed_ramp 0.0 $down]
        write_trace [file join $folder ramp_step_up.txt] [bowed_ramp 0.0 $up]
        set output [exec env SIGNOFF_DIR=$folder tclsh [file join $root measure deviation.tcl] --step]
        regexp {step_deviation_mv = ([0-9.]+)} $output -> figure
        lappend figures [near $figure 0.45 0.001]
    }
    set figures
} {1 1}

test deviation-11 {a folder without step runs fails} -body {
    set folder [file join $scratch no_step]
    file mkdir $folder
    write_trace [file join $folder ramp_clean.txt] [bowed_ramp 0.0]
    exec env SIGNOFF_DIR=$folder tclsh [file join $root measure deviation.tcl] --step
} -returnCodes error -match glob -result {*no rippled or stepped run*}

test deviation-12 {a folder without the clean run fails} -body {
    set folder [file join $scratch no_clean]
    file mkdir $folder
    write_trace [file join $folder ramp_step_down.txt] [bowed_ramp 0.0]
    exec env SIGNOFF_DIR=$folder tclsh [file join $root measure deviation.tcl] --step
} -returnCodes error -match glob -result {*missing*}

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

test endpoint-curve-bow-up "a bow up peaks at its height midway, with a positive sign" -body {
    set curve [trace::endpoint_curve [bowed_ramp 0.5e-3] 0.35 1.15]
    set peak [lindex [lsort -real -decreasing -index 1 $curve] 0]
    list [near [lindex $peak 1] 0.5e-3 5e-6] [near [lindex $peak 0] 0.7505 0.01]
} -result {1 1}

test endpoint-curve-bow-down "a bow down gives a negative deviation" -body {
    set curve [trace::endpoint_curve [bowed_ramp -0.5e-3] 0.35 1.15]
    set trough [lindex [lsort -real -increasing -index 1 $curve] 0]
    near [lindex $trough 1] -0.5e-3 5e-6
} -result 1

test endpoint-curve-straight "a straight ramp lies on its line from low to high" -body {
    set curve [trace::endpoint_curve [bowed_ramp 0.0] 0.35 1.15]
    set worst 0.0
    foreach point $curve {
        set worst [expr {max($worst, abs([lindex $point 1]))}]
    }
    list [expr {$worst < 1e-9}] [expr {[lindex $curve 0 0] >= 0.35}] [expr {[lindex $curve end 0] <= 1.15}]
} -result {1 1 1}

test endpoint-curve-short "a ramp that never reaches high fails" -body {
    trace::endpoint_curve [bowed_ramp 0.0 0.0 2000 0.35 1.15] 0.35 1.3
} -returnCodes error -match glob -result {*never rises through 1.3*}

test lines-numbered "lines keep their numbers past blank lines, trimmed" -body {
    set path [write_trace_text lines.txt "first\n\n  third  \n"]
    trace::lines $path "test file"
} -result {1 first 3 third}

test lines-missing "a missing file is named with its kind" -body {
    trace::lines [file join $scratch absent_lines.txt] "test file"
} -returnCodes error -match glob -result {test file * is missing}

# inl of the difference of two ramps
proc stretched {points factor {offset 0.0}} {
    set result {}
    foreach point $points {
        lassign $point time value
        lappend result [list $time [expr {0.3 + $factor * ($value - 0.3) + $offset}]]
    }
    return $result
}

test difference-inl-known "a model bowed 0.03 mV against a straight ramp reads 0.03 mV" -body {
    near [trace::difference_inl [bowed_ramp 0.0] [bowed_ramp 0.03e-3] 0.35 1.15] 0.03e-3 0.0005e-3
} -result 1

test difference-inl-order "either ramp may carry the bow, and its sign does not count" -body {
    list [near [trace::difference_inl [bowed_ramp 0.03e-3] [bowed_ramp 0.0] 0.35 1.15] 0.03e-3 0.0005e-3] \
        [near [trace::difference_inl [bowed_ramp 0.0] [bowed_ramp -0.03e-3] 0.35 1.15] 0.03e-3 0.0005e-3]
} -result {1 1}

test difference-inl-line "an offset and a slope 0.1 % steeper leave no inl" -body {
    near [trace::difference_inl [bowed_ramp 0.0] [stretched [bowed_ramp 0.0] 1.001 2e-3] 0.35 1.15] 0.0 1e-9
} -result 1

test difference-inl-opposite "opposite bows of equal size read twice their size, not zero" -body {
    set reference [bowed_ramp 0.1e-3]
    set points [bowed_ramp -0.1e-3]
    list [near [expr {[trace::endpoint_inl $reference 0.35 1.15] - [trace::endpoint_inl $points 0.35 1.15]}] 0.0 1e-6] \
        [near [trace::difference_inl $reference $points 0.35 1.15] 0.2e-3 0.002e-3]
} -result {1 1}

test difference-inl-short "a reference that never reaches the top of the range fails" -body {
    trace::difference_inl [bowed_ramp 0.0] [bowed_ramp 0.0] 0.35 1.3
} -returnCodes error -match glob -result {*never rises through 1.3*}

test difference-inl-cut "a ramp that stops before the reference's range ends fails" -body {
    trace::difference_inl [bowed_ramp 0.0] [lrange [bowed_ramp 0.0] 0 1500] 0.35 1.15
} -returnCodes error -match glob -result {*lies outside the trace*}

test named-values-1 {name and value lines read with their line numbers} {
    set path [write_trace_text named.txt "first = 1.5\n\nsecond = -2e-3\n"]
    trace::named_values $path "value file"
} {1 first 1.5 3 second -0.002}

test named-values-2 {a line without a name fails} -body {
    trace::named_values [write_trace_text unnamed.txt "= 1.5\n"] "value file"
} -returnCodes error -match glob -result {*line 1: garbled line*}

test named-values-3 {a value of nan fails} -body {
    trace::named_values [write_trace_text nan.txt "first = nan\n"] "value file"
} -returnCodes error -match glob -result {*not a number*}

test falling-1 {a line falling from 1.8 to 0 V over 1 us crosses 0.9 V at 0.5 us} {
    near [trace::falling {{0 1.8} {1e-6 0.0} {2e-6 0.0}} 0.9] 0.5e-6 1e-15
} 1

test falling-2 {a rising line does not fall} -body {
    trace::falling {{0 0.0} {1e-6 1.8} {2e-6 1.8}} 0.9
} -returnCodes error -match glob -result {*never falls through 0.9*}


# ramp at a gain from 0.3 V, bowed over that gain's inl range
proc gain_ramp {gain bow} {
    set slope [expr {0.18e6 / $gain}]
    set low [expr {0.3 + 0.05 / $gain}]
    set high [expr {0.3 + 0.85 / $gain}]
    set points {}
    for {set i 0} {$i <= 2000} {incr i} {
        set time [expr {5e-6 * $i / 2000}]
        set value [expr {0.3 + $slope * $time}]
        set fraction [expr {($value - $low) / ($high - $low)}]
        if {$fraction > 0 && $fraction < 1} {
            set value [expr {$value + 4.0 * $bow * $fraction * (1 - $fraction)}]
        }
        lappend points [list $time $value]
    }
    return $points
}

test inl-13 {the gain ramps read their own bows over their own ranges} {
    set x2 [write_trace [file join $scratch ramp_x2.txt] [gain_ramp 2 0.1e-3]]
    set x4 [write_trace [file join $scratch ramp_x4.txt] [gain_ramp 4 -0.05e-3]]
    set output [exec tclsh [file join $root measure inl.tcl] $straight $straight $x2 $x4]
    regexp -line {^inl_x2_mv = ([0-9.]+)$} $output -> figure_x2
    regexp -line {^inl_x4_mv = ([0-9.]+)$} $output -> figure_x4
    list [near $figure_x2 0.1 0.002] [near $figure_x4 0.05 0.002]
} {1 1}

test inl-15 {a missing x4 ramp fails} -body {
    exec tclsh [file join $root measure inl.tcl] $straight $straight [file join $scratch ramp_x2.txt] \
        [file join $scratch absent_x4.txt]
} -returnCodes error -match glob -result {*missing*}

test deviation-6 {the deck's folder gives the x1 and the x4 figures, each over its own range} {
    set folder [file join $scratch supply_run]
    file mkdir $folder
    write_trace [file join $folder ramp_clean.txt] [bowed_ramp 0.0]
    write_trace [file join $folder ramp_ripple_0.5n] [bowed_ramp 0.0 0.1e-3]
    write_trace [file join $folder ramp_x4_clean.txt] [gain_ramp 4 0.0]
    set shifted {}
    foreach point [gain_ramp 4 0.0] {
        lassign $point time value
        lappend shifted [list $time [expr {$value < 0.515 ? $value - 0.05e-3 : $value - 0.3e-3}]]
    }
    write_trace [file join $folder ramp_x4_ripple_0.5n] $shifted
    set output [exec env SIGNOFF_DIR=$folder tclsh [file join $root measure deviation.tcl]]
    regexp -line {^deviation_mv = ([0-9.]+)$} $output -> figure
    regexp -line {^deviation_x4_mv = ([0-9.]+)$} $output -> figure_x4
    list [near $figure 0.1 0.001] [near $figure_x4 0.05 0.001]
} {1 1}

test deviation-7 {a folder without the x4 rippled runs fails} -body {
    set folder [file join $scratch supply_run]
    file delete [file join $folder ramp_x4_ripple_0.5n]
    exec env SIGNOFF_DIR=$folder tclsh [file join $root measure deviation.tcl]
} -returnCodes error -match glob -result {*deviation_x4_mv: no rippled or stepped run*}

cleanupTests
