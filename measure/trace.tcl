# traces written by ngspice wrdata: one "time value" pair a line

namespace eval trace {}

proc trace::finite {text} {
    if {![string is double -strict $text]} {
        return 0
    }
    # nan and inf pass the test above
    return [expr {$text == $text && abs($text) < 1e300}]
}

# the lines of a text file that hold anything, each as its line number and trimmed text
proc trace::lines {path what} {
    if {![file readable $path]} {
        error "$what $path is missing"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel

    set lines {}
    set number 0
    foreach line [split $text "\n"] {
        incr number
        set line [string trim $line]
        if {$line ne ""} {
            lappend lines $number $line
        }
    }
    return $lines
}

# "name = number" lines, as ngspice print writes them, each as its line number, name and value
proc trace::named_values {path what} {
    set values {}
    foreach {number line} [lines $path $what] {
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$} $line -> name value]} {
            error "$path line $number: garbled line \"$line\""
        }
        if {![finite $value]} {
            error "$path line $number: not a number in \"$line\""
        }
        lappend values $number $name [expr {double($value)}]
    }
    return $values
}

proc trace::read {path} {
    set points {}
    foreach {number line} [lines $path "trace file"] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2} {
            error "$path line $number: expected time and value, got \"$line\""
        }
        lassign $fields time value
        if {![finite $time] || ![finite $value]} {
            error "$path line $number: not a number in \"$line\""
        }
        if {[llength $points] > 0 && $time <= [lindex $points end 0]} {
            error "$path line $number: time does not increase"
        }
        lappend points [list $time $value]
    }
    if {[llength $points] < 3} {
        error "$path holds [llength $points] points, too few for a trace"
    }
    return $points
}

# first time the trace rises through level, interpolated
proc trace::crossing {points level} {
    lassign [lindex $points 0] previous_time previous_value
    foreach point [lrange $points 1 end] {
        lassign $point time value
        if {$previous_value < $level && $value >= $level} {
            return [expr {$previous_time + ($level - $previous_value) * ($time - $previous_time) / ($value - $previous_value)}]
        }
        set previous_time $time
        set previous_value $value
    }
    error "trace never rises through $level"
}

proc trace::value_at {points time} {
    set first [lindex $points 0 0]
    set last [lindex $points end 0]
    if {$time < $first || $time > $last} {
        error "time $time lies outside the trace ($first to $last)"
    }
    set low 0
    set high [expr {[llength $points] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $points $middle 0] <= $time} {
            set low $middle
        } else {
            set high $middle
        }
    }
    lassign [lindex $points $low] time_low value_low
    lassign [lindex $points $high] time_high value_high
    return [expr {$value_low + ($time - $time_low) * ($value_high - $value_low) / ($time_high - $time_low)}]
}

# first time the trace falls through level, interpolated
proc trace::falling {points level} {
    set mirrored {}
    foreach point $points {
        lappend mirrored [list [lindex $point 0] [expr {-[lindex $point 1]}]]
    }
    if {[catch {trace::crossing $mirrored [expr {-$level}]} time]} {
        error "trace never falls through $level"
    }
    return $time
}

# largest distance from the straight line through the crossings of low and high
proc trace::endpoint_inl {points low high} {
    set start [trace::crossing $points $low]
    set end [trace::crossing $points $high]
    set slope [expr {($high - $low) / ($end - $start)}]
    set worst 0.0
    foreach point $points {
        lassign $point time value
        if {$time < $start || $time > $end} {
            continue
        }
        set error [expr {abs($value - ($low + $slope * ($time - $start)))}]
        if {$error > $worst} {
            set worst $error
        }
    }
    return $worst
}

# largest distance of a trace from the reference at equal times, where the reference lies within low and high
proc trace::deviation {reference points low high} {
    set worst 0.0
    foreach point $reference {
        lassign $point time value
        if {$value < $low || $value > $high} {
            continue
        }
        set distance [expr {abs([trace::value_at $points $time] - $value)}]
        if {$distance > $worst} {
            set worst $distance
        }
    }
    return $worst
}

# distance of every point from the straight line through the crossings of low and high, against its value
proc trace::endpoint_curve {points low high} {
    set start [trace::crossing $points $low]
    set end [trace::crossing $points $high]
    set slope [expr {($high - $low) / ($end - $start)}]
    set curve {}
    foreach point $points {
        lassign $point time value
        if {$time < $start || $time > $end} {
            continue
        }
        lappend curve [list $value [expr {$value - ($low + $slope * ($time - $start))}]]
    }
    return $curve
}

# endpoint inl of the difference of two traces, at the reference's times from its rise through low
# to its rise through high
proc trace::difference_inl {reference points low high} {
    set start [trace::crossing $reference $low]
    set end [trace::crossing $reference $high]
    set first [expr {[trace::value_at $points $start] - [trace::value_at $reference $start]}]
    set last [expr {[trace::value_at $points $end] - [trace::value_at $reference $end]}]
    set worst 0.0
    foreach point $reference {
        lassign $point time value
        if {$time < $start || $time > $end} {
            continue
        }
        set line [expr {$first + ($last - $first) * ($time - $start) / ($end - $start)}]
        set error [expr {abs([trace::value_at $points $time] - $value - $line)}]
        if {$error > $worst} {
            set worst $error
        }
    }
    return $worst
}
