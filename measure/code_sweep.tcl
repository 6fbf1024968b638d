# usage: tclsh measure/code_sweep.tcl TABLE OUTPUT_DATA
# TABLE holds one "code volts" line for each trim code, the end-of-window voltage at one temperature

source [file join [file dirname [file normalize [info script]]] trace.tcl]

namespace eval code_sweep {
    variable codes 128
    variable vref 1.2
}

# end-of-window voltage of every code, in code order
proc code_sweep::read {path} {
    variable codes
    foreach {number line} [trace::lines $path table] {
        if {[string index $line 0] eq "#"} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2} {
            error "$path line $number: expected code and volts, got \"$line\""
        }
        lassign $fields code volts
        if {![string is integer -strict $code] || $code < 0 || $code >= $codes} {
            error "$path line $number: \"$code\" is not a code from 0 to [expr {$codes - 1}]"
        }
        if {![trace::finite $volts]} {
            error "$path line $number: not a number in \"$line\""
        }
        set code [expr {int($code)}]
        if {[info exists table($code)]} {
            error "$path line $number: code $code is given twice"
        }
        set table($code) [expr {double($volts)}]
    }

    set volts {}
    for {set code 0} {$code < $codes} {incr code} {
        if {![info exists table($code)]} {
            error "$path: code $code is missing"
        }
        lappend volts $table($code)
    }
    return $volts
}

# steps, dnl against the mean step, monotonicity and the code that meets vref
proc code_sweep::analyse {volts {reference ""}} {
    variable vref
    if {$reference eq ""} {
        set reference $vref
    }
    set last [expr {[llength $volts] - 1}]
    set mean [expr {([lindex $volts end] - [lindex $volts 0]) / $last}]
    if {$mean <= 0} {
        error "end voltage does not rise from code 0 to code $last"
    }

    set rows [list [list 0 [lindex $volts 0] {} {}]]
    set monotonic 1
    set worst {0.0 1}
    set crossings {}
    for {set code 1} {$code <= $last} {incr code} {
        set below [lindex $volts [expr {$code - 1}]]
        set above [lindex $volts $code]
        set step [expr {$above - $below}]
        set dnl [expr {$step / $mean - 1.0}]
        lappend rows [list $code $above $step $dnl]
        if {$step < 0} {
            set monotonic 0
        }
        if {abs($dnl) > abs([lindex $worst 0])} {
            set worst [list $dnl $code]
        }
        if {$below < $reference && $above >= $reference} {
            lappend crossings [expr {$code - 1 + ($reference - $below) / $step}]
        }
    }
    if {[lindex $volts 0] == $reference} {
        set crossings [linsert $crossings 0 0.0]
    }

    set result [dict create step_mean_mv [expr {$mean * 1e3}] dnl_worst_steps [lindex $worst 0] \
        dnl_worst_code [lindex $worst 1] monotonic $monotonic vref_crossings [llength $crossings] \
        end_low_v [lindex $volts 0] end_high_v [lindex $volts end] rows $rows]
    if {[llength $crossings] > 0} {
        dict set result code_at_vref [lindex $crossings 0]
    }
    return $result
}

proc code_sweep::write_data {path rows} {
    set channel [open $path w]
    puts $channel "# code volts step_mv dnl_steps (? where code 0 has no step)"
    foreach row $rows {
        lassign $row code volts step dnl
        if {$step eq ""} {
            puts $channel [format "%d %.6f ? ?" $code $volts]
        } else {
            puts $channel [format "%d %.6f %.4f %.5f" $code $volts [expr {$step * 1e3}] $dnl]
        }
    }
    close $channel
}

proc code_sweep::main {arguments} {
    variable vref
    if {[llength $arguments] != 2} {
        puts stderr "usage: tclsh code_sweep.tcl TABLE OUTPUT_DATA"
        return 1
    }
    lassign $arguments path output
    if {[catch {
        set result [analyse [read $path]]
        write_data $output [dict get $result rows]
    } message]} {
        puts stderr "code_sweep: $message"
        return 1
    }
    puts [format "step_mean_mv = %.4f" [dict get $result step_mean_mv]]
    puts [format "dnl_worst_steps = %.4f" [dict get $result dnl_worst_steps]]
    puts "dnl_worst_code = [dict get $result dnl_worst_code]"
    puts "monotonic = [dict get $result monotonic]"
    puts [format "end_low_v = %.5f" [dict get $result end_low_v]]
    puts [format "end_high_v = %.5f" [dict get $result end_high_v]]
    puts "vref_crossings = [dict get $result vref_crossings]"

    # a table that never meets vref has no trimmed code, which is a failure and not a zero
    if {![dict exists $result code_at_vref]} {
        puts stderr "code_sweep: end voltage never meets $vref V from code 0 to code 127"
        return 1
    }
    puts [format "code_at_vref = %.3f" [dict get $result code_at_vref]]
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [code_sweep::main $argv]
}
