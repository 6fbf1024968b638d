package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root measure code_sweep.tcl]
set script [file join $root measure code_sweep.tcl]
set scratch [makeDirectory sweep_scratch]

# end voltage of the trim law on 10 pF, 0.3 V plus 0.9 V times I(code) / 1.80 uA
# (3.375 mV a step, 1.2 V at code 64); -scale {code factor ...} scales the step into that code
proc law {args} {
    array set option {-scale {}}
    array set option $args
    array set factor $option(-scale)
    set volts [expr {0.3 + 0.9 * 0.76}]
    set table [list [list 0 $volts]]
    for {set code 1} {$code < 128} {incr code} {
        set step [expr {0.9 * 0.48 / 128}]
        if {[info exists factor($code)]} {
            set step [expr {$step * $factor($code)}]
        }
        set volts [expr {$volts + $step}]
        lappend table [list $code $volts]
    }
    return $table
}

proc write_table {name table} {
    global scratch
    set path [file join $scratch $name]
    set channel [open $path w]
    foreach row $table {
        puts $channel [format "%d %.9f" {*}$row]
    }
    close $channel
    return $path
}

proc volts {table} {
    set values {}
    foreach row $table {
        lappend values [lindex $row 1]
    }
    return $values
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# straight law
test sweep-straight {the trim law has no dnl, 3.375 mV steps and meets 1.2 V at code 64} -body {
    set result [code_sweep::analyse [volts [law]]]
    list [near [dict get $result step_mean_mv] 3.375 0.001] [near [dict get $result dnl_worst_steps] 0.0 1e-6] \
        [dict get $result monotonic] [near [dict get $result code_at_vref] 64.0 0.001] \
        [dict get $result vref_crossings]
} -result {1 1 1 1 1}

# single steps and the worst by magnitude
test sweep-wide-step {a step 1.5 times as large reads +0.5 at its code} -body {
    set result [code_sweep::analyse [volts [law -scale {40 1.5}]]]
    list [near [dict get $result dnl_worst_steps] 0.5 0.01] [dict get $result dnl_worst_code] \
        [dict get $result monotonic]
} -result {1 40 1}

test sweep-narrow-step {a step 0.7 times as large reads -0.3 at its code} -body {
    set result [code_sweep::analyse [volts [law -scale {90 0.7}]]]
    list [near [dict get $result dnl_worst_steps] -0.3 0.01] [dict get $result dnl_worst_code]
} -result {1 90}

test sweep-worst-positive-first {+0.5 at code 20 beats -0.3 at code 100} -body {
    set result [code_sweep::analyse [volts [law -scale {20 1.5 100 0.7}]]]
    list [near [dict get $result dnl_worst_steps] 0.5 0.01] [dict get $result dnl_worst_code]
} -result {1 20}

test sweep-worst-positive-second {+0.5 at code 100 beats -0.3 at code 20} -body {
    set result [code_sweep::analyse [volts [law -scale {20 0.7 100 1.5}]]]
    list [near [dict get $result dnl_worst_steps] 0.5 0.01] [dict get $result dnl_worst_code]
} -result {1 100}

test sweep-worst-negative-first {-0.6 at code 20 beats +0.3 at code 100} -body {
    set result [code_sweep::analyse [volts [law -scale {20 0.4 100 1.3}]]]
    list [near [dict get $result dnl_worst_steps] -0.6 0.01] [dict get $result dnl_worst_code]
} -result {1 20}

test sweep-worst-negative-second {-0.6 at code 100 beats +0.3 at code 20} -body {
    set result [code_sweep::analyse [volts [law -scale {20 1.3 100 0.4}]]]
    list [near [dict get $result dnl_worst_steps] -0.6 0.01] [dict get $result dnl_worst_code]
} -result {1 100}

# monotonicity and vref
test sweep-non-monotonic {a falling step at code 64 is reported} -body {
    set result [code_sweep::analyse [volts [law -scale {64 -1.0}]]]
    list [dict get $result monotonic] [dict get $result dnl_worst_code] [near [dict get $result dnl_worst_steps] -2.0 0.02]
} -result {0 64 1}

test sweep-vref-between-codes {1.2 V a third of a step above code 50 reads 50.333} -body {
    set table [law]
    set offset [expr {1.2 - [lindex $table 50 1] - 0.9 * 0.48 / 128 / 3.0}]
    set shifted {}
    foreach row $table {
        lappend shifted [list [lindex $row 0] [expr {[lindex $row 1] + $offset}]]
    }
    near [dict get [code_sweep::analyse [volts $shifted]] code_at_vref] 50.333 0.001
} -result 1

test sweep-falling-table {a table that falls from code 0 to 127 fails} -body {
    code_sweep::analyse [lreverse [volts [law]]]
} -returnCodes error -match glob -result {*does not rise*}

# command line
test sweep-command {the command prints the figures and writes 128 codes} -body {
    set path [write_table wide.txt [law -scale {40 1.5}]]
    set data [file join $scratch wide.dat]
    set output [exec tclsh $script $path $data]
    regexp -line {^dnl_worst_steps = ([-0-9.]+)$} $output -> worst
    regexp -line {^dnl_worst_code = (\d+)$} $output -> code
    regexp -line {^step_mean_mv = ([0-9.]+)$} $output -> mean
    regexp -line {^monotonic = (\d)$} $output -> monotonic
    set channel [open $data r]
    set rows [lsearch -all -inline -not -glob [split [string trim [read $channel]] "\n"] #*]
    close $channel
    list [near $worst 0.5 0.01] $code [near $mean 3.388 0.002] $monotonic [llength $rows] \
        [lindex $rows 0 2] [lindex $rows 40 0] [near [lindex $rows 40 3] 0.5 0.01]
} -result {1 40 1 1 128 ? 40 1}

test sweep-command-shuffled {codes in any order give the same figures} -body {
    set table [law -scale {40 1.5}]
    set shuffled [concat [lrange $table 64 end] [lreverse [lrange $table 0 63]]]
    set first [exec tclsh $script [write_table ordered.txt $table] [file join $scratch ordered.dat]]
    set second [exec tclsh $script [write_table shuffled.txt $shuffled] [file join $scratch shuffled.dat]]
    expr {$first eq $second}
} -result 1

test sweep-command-no-vref {a table that never meets 1.2 V fails} -body {
    set low {}
    foreach row [law] {
        lappend low [list [lindex $row 0] [expr {[lindex $row 1] - 0.5}]]
    }
    set status [catch {exec tclsh $script [write_table low.txt $low] [file join $scratch low.dat]} output]
    list $status [string match {*never meets*} $output] [string match {*code_at_vref*} $output]
} -result {1 1 0}

test sweep-command-missing-code {a table without code 77 fails} -body {
    set table [lreplace [law] 77 77]
    set status [catch {exec tclsh $script [write_table gap.txt $table] [file join $scratch gap.dat]} output]
    list $status [string match {*code 77 is missing*} $output] [string match {*step_mean_mv*} $output]
} -result {1 1 0}

test sweep-command-duplicate-code {a code given twice fails} -body {
    set table [law]
    lset table 78 0 77
    set status [catch {exec tclsh $script [write_table twice.txt $table] [file join $scratch twice.dat]} output]
    list $status [string match {*code 77 is given twice*} $output]
} -result {1 1}

test sweep-command-missing-file {a missing table fails} -body {
    set status [catch {exec tclsh $script [file join $scratch absent.txt] [file join $scratch absent.dat]} output]
    list $status [string match {*missing*} $output] [string match {*step_mean_mv*} $output]
} -result {1 1 0}

test sweep-command-garbled {a line whose voltage is no number fails} -body {
    set path [write_table garbled.txt [law]]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set channel [open $path w]
    puts -nonewline $channel [regsub -line {^64 1\.2} $text {64 1.2O}]
    close $channel
    set status [catch {exec tclsh $script $path [file join $scratch garbled.dat]} output]
    list $status [string match {*line 65: not a number*} $output] [string match {*step_mean_mv*} $output]
} -result {1 1 0}

test sweep-command-extra-field {a line with a third field fails} -body {
    set table [law]
    lset table 10 [list 10 [lindex $table 10 1] 27]
    set path [file join $scratch extra.txt]
    set channel [open $path w]
    foreach row $table {
        puts $channel [join $row " "]
    }
    close $channel
    set status [catch {exec tclsh $script $path [file join $scratch extra.dat]} output]
    list $status [string match {*line 11: expected code and volts*} $output]
} -result {1 1}

test sweep-command-code-range {code 128 fails} -body {
    set table [law]
    lset table 5 0 128
    set status [catch {exec tclsh $script [write_table range.txt $table] [file join $scratch range.dat]} output]
    list $status [string match {*not a code from 0 to 127*} $output]
} -result {1 1}

cleanupTests
