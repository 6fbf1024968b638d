# usage: tclsh measure/column.tcl TRACE RESET_TRACE OUTPUT_DATA ?COMPARATOR_DELAY_S?

source [file join [file dirname [file normalize [info script]]] trace.tcl]

namespace eval column {
    variable bits 10
    variable window 5.0e-6
    variable low 0.3
    variable high 1.2
    variable levels_per_code 256

    # the levels reach 32 codes (28 mV) past 0.3 and 1.2 V, so a ramp that ends as far off as the
    # specification's 18 mV end-of-window limit still reaches every code. They are tied to 0.3 to
    # 1.2 V and not to the ramp, so a wrong slope or release time leaves codes missing.
    variable over_range 32
}

proc column::codes {} {
    variable bits
    return [expr {1 << $bits}]
}

proc column::period {} {
    variable window
    return [expr {$window / [codes]}]
}

proc column::lsb {} {
    variable low
    variable high
    return [expr {($high - $low) / [codes]}]
}

# ramp as the column sees it at each counter edge, as a running maximum
# the comparator stops the counter at the first edge after the ramp passes the level, so a ramp
# that falls back below a level it has already passed cannot give that level a later code.
proc column::thresholds {points release {delay 0.0}} {
    if {![trace::finite $release]} {
        error "release time \"$release\" is not a number"
    }
    if {![trace::finite $delay] || $delay < 0} {
        error "comparator delay \"$delay\" must be a number of seconds, zero or more"
    }
    set period [period]
    set first [expr {$release - $delay}]
    set last [expr {$release + ([codes] - 1) * $period - $delay}]
    set start [lindex $points 0 0]
    set end [lindex $points end 0]
    if {$first < $start} {
        error "trace starts at $start s, after the window's first counter edge at $first s"
    }
    if {$last > $end} {
        error "trace ends at $end s, before the window's last counter edge at $last s"
    }

    # a comparator delay samples the ramp earlier, so with a delay of n counts the first n counts
    # still read the reset level and their codes are missing, as in the column
    set thresholds {}
    set highest -1e300
    for {set count 0} {$count < [codes]} {incr count} {
        set value [trace::value_at $points [expr {$first + $count * $period}]]
        if {$value > $highest} {
            set highest $value
        }
        lappend thresholds $highest
    }
    if {[lindex $thresholds end] <= [lindex $thresholds 0]} {
        error "ramp never rises above its level at the window's start ([lindex $thresholds 0] V)"
    }
    return $thresholds
}

# code of one level: the first count whose threshold lies above it, or full scale
proc column::code_of {thresholds level} {
    if {[lindex $thresholds end] <= $level} {
        return [expr {[llength $thresholds] - 1}]
    }
    set lower -1
    set upper [expr {[llength $thresholds] - 1}]
    while {$upper - $lower > 1} {
        set middle [expr {($lower + $upper) / 2}]
        if {[lindex $thresholds $middle] > $level} {
            set upper $middle
        } else {
            set lower $middle
        }
    }
    return $upper
}

# input levels, evenly spaced and each in the middle of its own slot
proc column::level_count {} {
    variable levels_per_code
    variable over_range
    return [expr {$levels_per_code * ([codes] + 2 * $over_range)}]
}

proc column::level {index} {
    variable low
    variable levels_per_code
    variable over_range
    set spacing [expr {[lsb] / $levels_per_code}]
    return [expr {$low - $over_range * [lsb] + ($index + 0.5) * $spacing}]
}

proc column::levels_below {value} {
    variable low
    variable levels_per_code
    variable over_range
    set spacing [expr {[lsb] / $levels_per_code}]
    set bottom [expr {$low - $over_range * [lsb]}]
    set count [expr {ceil(($value - $bottom) / $spacing - 0.5)}]
    return [expr {int(min(max($count, 0), [level_count]))}]
}

# hits of every code over the whole level set
# count k takes the levels from threshold k-1 up to threshold k, so the histogram is counted from
# the thresholds directly and not level by level.
proc column::histogram {thresholds} {
    set hits {}
    set below 0
    foreach threshold [lrange $thresholds 0 end-1] {
        set next [levels_below $threshold]
        lappend hits [expr {$next - $below}]
        set below $next
    }
    lappend hits [expr {[level_count] - $below}]
    return $hits
}

# dnl and endpoint-fit inl in code widths of the histogram's own mean, as in the usual histogram test
# codes 0 and 1023 hold every level beyond the ramp's ends. Codes 1 and 1022 are the ramp's first and
# last codes, whose widths the release step and the range ends set, so they stay out of the mean and
# out of the fit. Their widths are returned alone. The inl of a code is read at its lower transition,
# so code 2 and the transition above code 1021 are the fit's endpoints.
proc column::linearity {hits} {
    variable levels_per_code
    if {[llength $hits] < 6} {
        error "[llength $hits] codes, too few for a histogram"
    }
    set inner [lrange $hits 2 end-2]
    set total 0
    foreach count $inner {
        incr total $count
    }
    if {$total == 0} {
        error "no level falls between the first and last codes"
    }
    set mean [expr {double($total) / [llength $inner]}]

    set dnl {}
    set cumulative {0.0}
    foreach count $inner {
        set value [expr {$count / $mean - 1.0}]
        lappend dnl $value
        lappend cumulative [expr {[lindex $cumulative end] + $value}]
    }
    set closing [lindex $cumulative end]
    set span [llength $inner]
    set inl {}
    for {set index 0} {$index < $span} {incr index} {
        lappend inl [expr {[lindex $cumulative $index] - $closing * $index / $span}]
    }

    set rows {}
    set missing 0
    foreach count [list [lindex $hits 1] [lindex $hits end-1]] {
        if {$count == 0} {
            incr missing
        }
    }
    set worst_high {-1e300 0}
    set worst_low {1e300 0}
    set worst_inl {0.0 2}
    for {set index 0} {$index < $span} {incr index} {
        set code [expr {$index + 2}]
        set step [lindex $dnl $index]
        set offset [lindex $inl $index]
        lappend rows [list $code $step $offset]
        if {[lindex $inner $index] == 0} {
            incr missing
        }
        if {$step > [lindex $worst_high 0]} {
            set worst_high [list $step $code]
        }
        if {$step < [lindex $worst_low 0]} {
            set worst_low [list $step $code]
        }
        if {abs($offset) > abs([lindex $worst_inl 0])} {
            set worst_inl [list $offset $code]
        }
    }

    set spacing [expr {[lsb] / $levels_per_code}]
    return [dict create \
        dnl_max_lsb [lindex $worst_high 0] dnl_max_code [lindex $worst_high 1] \
        dnl_min_lsb [lindex $worst_low 0] dnl_min_code [lindex $worst_low 1] \
        inl_max_lsb [expr {abs([lindex $worst_inl 0])}] inl_worst_lsb [lindex $worst_inl 0] \
        inl_worst_code [lindex $worst_inl 1] missing_codes $missing \
        first_code_lsb [expr {[lindex $hits 1] / $mean}] last_code_lsb [expr {[lindex $hits end-1] / $mean}] \
        lsb_uv [expr {$mean * $spacing * 1e6}] rows $rows]
}

# largest inl of the codes from first to last against the line through their own two ends
proc column::window_inl {rows first last} {
    set values {}
    foreach row $rows {
        lassign $row code step offset
        if {$code >= $first && $code <= $last} {
            dict set values $code $offset
        }
    }
    if {![dict exists $values $first] || ![dict exists $values $last] || $last <= $first} {
        error "no inl at codes $first and $last"
    }
    set low [dict get $values $first]
    set high [dict get $values $last]
    set worst 0.0
    dict for {code offset} $values {
        set distance [expr {$offset - $low - ($high - $low) * ($code - $first) / double($last - $first)}]
        if {abs($distance) > abs($worst)} {
            set worst $distance
        }
    }
    return $worst
}

# codes of the specification's inl range, 0.35 to 1.15 V on the nominal ramp
proc column::window_codes {} {
    set lsb [lsb]
    return [list [expr {round((0.35 - 0.3) / $lsb)}] [expr {round((1.15 - 0.3) / $lsb)}]]
}

# release of the ramp: the first fall of its reset line through half its level at the start
proc column::release {path} {
    set points [trace::read $path]
    set high [lindex $points 0 1]
    if {$high <= 0.0} {
        error [format "reset line %s starts at %.3f V, not held high" $path $high]
    }
    if {[catch {trace::falling $points [expr {$high / 2.0}]} time]} {
        error "reset line $path never falls through [expr {$high / 2.0}] V"
    }
    return $time
}

proc column::measure {path release {delay 0.0}} {
    set thresholds [thresholds [trace::read $path] $release $delay]
    return [linearity [histogram $thresholds]]
}

proc column::write_data {path rows} {
    set channel [open $path w]
    puts $channel "# code dnl_lsb inl_lsb"
    foreach row $rows {
        puts $channel [format "%d %.5f %.5f" {*}$row]
    }
    close $channel
}

proc column::main {arguments} {
    if {[llength $arguments] < 3 || [llength $arguments] > 4} {
        puts stderr "usage: tclsh column.tcl TRACE RESET_TRACE OUTPUT_DATA ?COMPARATOR_DELAY_S?"
        return 1
    }
    lassign $arguments path reset output delay
    if {$delay eq ""} {
        set delay 0.0
    }
    if {[catch {
        set release [release $reset]
        set result [measure $path $release $delay]
        write_data $output [dict get $result rows]
    } message]} {
        puts stderr "column: $message"
        return 1
    }
    puts [format "release_us = %.5f" [expr {$release * 1e6}]]
    puts [format "levels = %d" [level_count]]
    puts [format "lsb_uv = %.3f" [dict get $result lsb_uv]]
    foreach name {first_code_lsb last_code_lsb dnl_max_lsb dnl_min_lsb inl_max_lsb inl_worst_lsb} {
        puts [format "%s = %.4f" $name [dict get $result $name]]
    }
    foreach name {dnl_max_code dnl_min_code inl_worst_code missing_codes} {
        puts "$name = [dict get $result $name]"
    }
    lassign [window_codes] first last
    puts [format "inl_window_lsb = %.4f" [window_inl [dict get $result rows] $first $last]]
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [column::main $argv]
}
