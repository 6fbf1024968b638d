package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root measure column.tcl]
set script [file join $root measure column.tcl]
set cases [file join $root tests cases]
set scratch [makeDirectory column_scratch]

set lsb [expr {0.9 / 1024}]
set count_period [expr {5.0e-6 / 1024}]
set release 1.0e-6

# ramp at 0.18 V/us from 0.3 V at the release, held at 0.3 V before it
# options: -slope (times nominal), -bow (volts, parabola over the window), -until (seconds after the
# release), -steps {code lsb ...} (a step just before the counter edge of that code), -bumps {code lsb
# ...} (a smooth bump 20 counts wide centred on that code)
proc ramp {args} {
    global lsb count_period release
    array set option {-slope 1.0 -bow 0.0 -until 5.1e-6 -steps {} -bumps {}}
    array set option $args
    set times {}
    for {set time 0.0} {$time <= $release + $option(-until)} {set time [expr {$time + 2.5e-9}]} {
        lappend times $time
    }
    foreach {code size} $option(-steps) {
        set edge [expr {$release + ($code - 0.5) * $count_period}]
        lappend times $edge [expr {$edge + 1e-12}]
    }
    set points {}
    foreach time [lsort -real -unique $times] {
        set elapsed [expr {$time - $release}]
        set value 0.3
        if {$elapsed > 0} {
            set fraction [expr {$elapsed / 5.0e-6}]
            set value [expr {0.3 + $option(-slope) * 0.18e6 * $elapsed + 4.0 * $option(-bow) * $fraction * (1.0 - $fraction)}]
            foreach {code size} $option(-steps) {
                if {$elapsed > ($code - 0.5) * $count_period + 0.5e-12} {
                    set value [expr {$value + $size * $lsb}]
                }
            }
            foreach {code size} $option(-bumps) {
                set distance [expr {($elapsed / $count_period - $code) / 20.0}]
                set value [expr {$value + $size * $lsb * exp(-$distance * $distance)}]
            }
        }
        lappend points [list $time $value]
    }
    return $points
}

proc write_trace {name points} {
    global scratch
    set path [file join $scratch $name]
    set channel [open $path w]
    foreach point $points {
        puts $channel [format " %.12e  %.12e" {*}$point]
    }
    close $channel
    return $path
}

# reset line of the ramp: high, then falling through half its level at time over 0.1 ns
proc reset_line {name {time 1.0e-6} {high 1.8}} {
    set points [list [list 0.0 $high] [list [expr {$time - 0.05e-9}] $high] [list [expr {$time + 0.05e-9}] 0.0] \
        [list 7.0e-6 0.0]]
    return [write_trace $name $points]
}

proc analyse {points {delay 0.0} {start 0}} {
    global release
    return [column::linearity [column::histogram [column::thresholds $points [expr {$release + $start}] $delay]]]
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# straight ramp
test column-straight {a straight ramp has no dnl, inl or missing code} -body {
    set result [analyse [ramp]]
    list [near [dict get $result dnl_max_lsb] 0.0 0.01] [near [dict get $result dnl_min_lsb] 0.0 0.01] \
        [near [dict get $result inl_max_lsb] 0.0 0.01] [dict get $result missing_codes] \
        [near [dict get $result lsb_uv] 878.9 0.5]
} -result {1 1 1 0 1}

# bowed ramps: a bow of 2 LSB reads as 2 LSB of inl near mid-scale, with its sign
test column-bow-up {a bow of +1.758 mV reads +2 LSB of inl near code 512} -body {
    set result [analyse [ramp -bow [expr {2.0 * $lsb}]]]
    list [near [dict get $result inl_worst_lsb] 2.0 0.2] [near [dict get $result inl_max_lsb] 2.0 0.2] \
        [near [dict get $result inl_worst_code] 512 40] [dict get $result missing_codes]
} -result {1 1 1 0}

test column-bow-down {a bow of -1.758 mV reads -2 LSB of inl} -body {
    set result [analyse [ramp -bow [expr {-2.0 * $lsb}]]]
    list [near [dict get $result inl_worst_lsb] -2.0 0.2] [near [dict get $result inl_max_lsb] 2.0 0.2]
} -result {1 1}

# inl inside the specification's range, 0.35 to 1.15 V
test column-window-codes {the range's ends fall at codes 57 and 967} -body {
    column::window_codes
} -result {57 967}

test column-window-start-step {a short second code offsets the inl by its shortfall and leaves the range untouched} -body {
    set result [analyse [ramp -steps {2 -0.75}]]
    lassign [column::window_codes] first last
    list [near [dict get $result inl_max_lsb] 0.75 0.05] \
        [near [column::window_inl [dict get $result rows] $first $last] 0.0 0.02]
} -result {1 1}

# the first and last codes stay out of the mean width
test column-first-code {a release step of 0.75 LSB shortens the first code alone and tilts nothing} -body {
    set result [analyse [ramp -steps {1 -0.75}]]
    list [near [dict get $result first_code_lsb] 0.25 0.01] [near [dict get $result last_code_lsb] 1.0 0.01] \
        [near [dict get $result inl_max_lsb] 0.0 0.01] [near [dict get $result dnl_min_lsb] 0.0 0.01] \
        [near [dict get $result lsb_uv] 878.9 0.1]
} -result {1 1 1 1 1}

test column-last-code {a wide last code is read alone and tilts nothing} -body {
    set result [analyse [ramp -steps {1022 0.5}]]
    list [near [dict get $result last_code_lsb] 1.5 0.01] [near [dict get $result first_code_lsb] 1.0 0.01] \
        [near [dict get $result inl_max_lsb] 0.0 0.01] [near [dict get $result dnl_max_lsb] 0.0 0.01]
} -result {1 1 1 1}

test column-first-code-in-mean {the same step inside the counted codes tilts the inl by its size} -body {
    set result [analyse [ramp -steps {3 -0.75}]]
    list [near [dict get $result inl_max_lsb] 0.75 0.01] [dict get $result dnl_min_code] \
        [near [dict get $result first_code_lsb] 1.0 0.01]
} -result {1 3 1}

test column-too-few-codes {a histogram of five codes fails} -body {
    column::linearity {10 20 30 20 10}
} -returnCodes error -match glob -result {5 codes, too few*}

test column-window-bow {a bow of -2 LSB reads about -2 LSB inside the range too, with its sign} -body {
    set result [analyse [ramp -bow [expr {-2.0 * $lsb}]]]
    lassign [column::window_codes] first last
    set inside [column::window_inl [dict get $result rows] $first $last]
    list [expr {$inside < -1.5 && $inside > -2.1}]
} -result {1}

test column-window-outside {a range with no inl at its ends fails} -body {
    column::window_inl {{1 0.0 0.0} {2 0.0 0.0}} 57 967
} -returnCodes error -match glob -result {*no inl at codes 57 and 967*}

# steps of the ramp
test column-step-up {a rise of 2 LSB before the edge of code 501 makes its dnl +2} -body {
    set result [analyse [ramp -steps {501 2.0}]]
    list [near [dict get $result dnl_max_lsb] 2.0 0.05] [dict get $result dnl_max_code] \
        [near [dict get $result dnl_min_lsb] 0.0 0.02] [dict get $result missing_codes]
} -result {1 501 1 0}

test column-step-down {a drop of 2 LSB before the edge of code 501 leaves codes 501 and 502 missing} -body {
    set result [analyse [ramp -steps {501 -2.0}]]
    set missing {}
    foreach row [dict get $result rows] {
        if {[lindex $row 1] <= -0.999} {
            lappend missing [lindex $row 0]
        }
    }
    list [dict get $result missing_codes] $missing [dict get $result dnl_min_lsb]
} -result {2 {501 502} -1.0}

test column-dnl-worst-first {the larger step wins when it comes first} -body {
    set result [analyse [ramp -steps {300 2.0 400 -0.6 700 1.0 800 -0.3}]]
    list [near [dict get $result dnl_max_lsb] 2.0 0.05] [dict get $result dnl_max_code] \
        [near [dict get $result dnl_min_lsb] -0.6 0.02] [dict get $result dnl_min_code]
} -result {1 300 1 400}

test column-dnl-worst-second {the larger step wins when it comes second} -body {
    set result [analyse [ramp -steps {300 1.0 400 -0.3 700 2.0 800 -0.6}]]
    list [near [dict get $result dnl_max_lsb] 2.0 0.05] [dict get $result dnl_max_code] \
        [near [dict get $result dnl_min_lsb] -0.6 0.02] [dict get $result dnl_min_code]
} -result {1 700 1 800}

# inl picked by magnitude, either sign and either order
test column-inl-worst-positive-first {a bump of +1.5 LSB at code 250 beats a dip of 1 LSB at code 750} -body {
    set result [analyse [ramp -bumps {250 1.5 750 -1.0}]]
    list [near [dict get $result inl_worst_lsb] 1.5 0.1] [near [dict get $result inl_worst_code] 250 3]
} -result {1 1}

test column-inl-worst-negative-second {a dip of 1.5 LSB at code 750 beats a bump of +1 LSB at code 250} -body {
    set result [analyse [ramp -bumps {250 1.0 750 -1.5}]]
    list [near [dict get $result inl_worst_lsb] -1.5 0.1] [near [dict get $result inl_worst_code] 750 3]
} -result {1 1}

test column-inl-worst-negative-first {a dip of 1.5 LSB at code 250 beats a bump of +1 LSB at code 750} -body {
    set result [analyse [ramp -bumps {250 -1.5 750 1.0}]]
    list [near [dict get $result inl_worst_lsb] -1.5 0.1] [near [dict get $result inl_worst_code] 250 3]
} -result {1 1}

# wrong slope and release time
test column-twice-slope {a ramp at twice the slope leaves the upper half of the codes missing} -body {
    set result [analyse [ramp -slope 2.0]]
    set missing [dict get $result missing_codes]
    list [expr {$missing > 480 && $missing < 510}] [expr {[dict get $result dnl_max_lsb] > 0.9}]
} -result {1 1}

test column-release-early {a release given 0.5 us early leaves the lowest 102 codes missing} -body {
    set result [analyse [ramp] 0.0 -0.5e-6]
    set missing [dict get $result missing_codes]
    list [expr {$missing >= 102}] [dict get $result dnl_min_code] [dict get $result first_code_lsb]
} -result {1 2 0.0}

test column-release-late {a release given 0.5 us late runs the window past the trace} -body {
    analyse [ramp] 0.0 0.5e-6
} -returnCodes error -match glob -result {*trace ends at*before the window's last counter edge*}

test column-release-late-long-trace {a release given 0.5 us late leaves the top codes missing when the trace goes on} -body {
    set result [analyse [ramp -until 6.0e-6] 0.0 0.5e-6]
    set missing [dict get $result missing_codes]
    expr {$missing > 60 && $missing < 75}
} -result 1

# comparator delay
test column-delay-shift {a comparator delay of 3 counts moves a level's code up by 3} -body {
    set points [ramp]
    set level [expr {0.3 + 100.5 * $lsb}]
    list [column::code_of [column::thresholds $points $release] $level] \
        [column::code_of [column::thresholds $points $release [expr {3 * $count_period}]] $level]
} -result {101 104}

test column-delay-negative {a negative comparator delay fails} -body {
    column::thresholds [ramp] $release -1e-9
} -returnCodes error -match glob -result {*comparator delay*}

test column-code-ends {levels below the start and above the end of the ramp take codes 0 and 1023} -body {
    set thresholds [column::thresholds [ramp] $release]
    list [column::code_of $thresholds 0.29] [column::code_of $thresholds 1.21]
} -result {0 1023}

# bad traces
test column-flat {a ramp that never rises fails} -body {
    set points {}
    for {set index 0} {$index <= 700} {incr index} {
        lappend points [list [expr {$index * 1e-8}] 0.3]
    }
    column::thresholds $points $release
} -returnCodes error -match glob -result {*never rises*}

test column-falling {a ramp that only falls fails} -body {
    set points {}
    for {set index 0} {$index <= 700} {incr index} {
        lappend points [list [expr {$index * 1e-8}] [expr {1.2 - $index * 1e-3}]]
    }
    column::thresholds $points $release
} -returnCodes error -match glob -result {*never rises*}

test column-trace-starts-late {a trace that starts after the release fails} -body {
    column::thresholds [lrange [ramp] 500 end] $release
} -returnCodes error -match glob -result {*trace starts at*}

test column-release-garbled {a release time that is no number fails} -body {
    column::thresholds [ramp] 1.0e-6x
} -returnCodes error -match glob -result {*not a number*}

# release from the reset line
test column-release-known {the release is where the reset line falls through half its level} -body {
    list [near [column::release [reset_line reset_known.txt 1.3e-6]] 1.3e-6 1e-15] \
        [near [column::release [reset_line reset_low_supply.txt 0.7e-6 1.71]] 0.7e-6 1e-15]
} -result {1 1}

test column-release-starts-low {a reset line that starts low fails} -body {
    column::release [write_trace reset_low.txt {{0 0.0} {1e-6 0.0} {2e-6 1.8}}]
} -returnCodes error -match glob -result {*starts at 0.000 V, not held high}

test column-release-never {a reset line that never falls fails} -body {
    column::release [write_trace reset_high.txt {{0 1.8} {1e-6 1.8} {2e-6 1.8}}]
} -returnCodes error -match glob -result {*never falls through 0.9 V}

# command line
test column-command {the command prints the figures and writes codes 2 to 1021} -body {
    set trace [write_trace step.txt [ramp -steps {501 2.0}]]
    set data [file join $scratch step.dat]
    set output [exec tclsh $script $trace [reset_line reset.txt] $data]
    regexp -line {^dnl_max_lsb = ([-0-9.]+)$} $output -> figure
    regexp -line {^missing_codes = (\d+)$} $output -> missing
    regexp -line {^release_us = ([0-9.]+)$} $output -> start
    regexp -line {^first_code_lsb = ([0-9.]+)$} $output -> first
    set channel [open $data r]
    set rows [lsearch -all -inline -not -glob [split [string trim [read $channel]] "\n"] #*]
    close $channel
    list [near $figure 2.0 0.05] $missing [llength $rows] [lindex $rows 0 0] [lindex $rows end 0] \
        [near [lindex $rows 499 1] 2.0 0.05] [lindex $rows 499 0] $start [near $first 1.0 0.01]
} -result {1 0 1020 2 1021 1 501 1.00000 1}

test column-command-late-reset {a reset line that falls 0.5 us late runs the window past the trace} -body {
    set trace [write_trace straight.txt [ramp]]
    set status [catch {exec tclsh $script $trace [reset_line reset_late.txt 1.5e-6] [file join $scratch late.dat]} output]
    list $status [string match {*trace ends at*} $output] [string match *dnl_max_lsb* $output]
} -result {1 1 0}

test column-command-delay {the command takes a comparator delay} -body {
    set trace [write_trace straight.txt [ramp]]
    set output [exec tclsh $script $trace [reset_line reset.txt] [file join $scratch delay.dat] [expr {3 * $count_period}]]
    regexp -line {^missing_codes = (\d+)$} $output -> missing
    set missing
} -result 3

test column-command-missing {a missing trace fails with no figures} -body {
    set status [catch {exec tclsh $script [file join $scratch absent.txt] [reset_line reset.txt] \
        [file join $scratch absent.dat]} output]
    list $status [string match *missing* $output] [string match *dnl_max_lsb* $output]
} -result {1 1 0}

test column-command-missing-reset {a missing reset line fails with no figures} -body {
    set trace [write_trace straight.txt [ramp]]
    set status [catch {exec tclsh $script $trace [file join $scratch absent_reset.txt] \
        [file join $scratch absent.dat]} output]
    list $status [string match {*trace file*absent_reset.txt is missing*} $output] [string match *dnl_max_lsb* $output]
} -result {1 1 0}

test column-command-garbled {a garbled trace fails with no figures} -body {
    set status [catch {exec tclsh $script [file join $cases trace_garbled.txt] [reset_line reset.txt] \
        [file join $scratch garbled.dat]} output]
    list $status [string match {*not a number*} $output] [string match *dnl_max_lsb* $output]
} -result {1 1 0}

test column-command-garbled-reset {a garbled reset line fails with no figures} -body {
    set trace [write_trace straight.txt [ramp]]
    set status [catch {exec tclsh $script $trace [file join $cases trace_garbled.txt] \
        [file join $scratch garbled.dat]} output]
    list $status [string match {*not a number*} $output] [string match *dnl_max_lsb* $output]
} -result {1 1 0}

test column-command-short {a trace that stops inside the window fails} -body {
    set trace [write_trace short.txt [ramp -until 4.0e-6]]
    set status [catch {exec tclsh $script $trace [reset_line reset.txt] [file join $scratch short.dat]} output]
    list $status [string match {*trace ends at*} $output]
} -result {1 1}

test column-command-arguments {too few arguments fail} -body {
    set status [catch {exec tclsh $script [file join $scratch straight.txt]} output]
    list $status [string match usage* $output]
} -result {1 1}

cleanupTests
