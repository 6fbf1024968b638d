# data files for the datasheet's plots
# usage: tclsh doc/plots/plot_data.tcl inl TRACE OUTPUT
#        tclsh doc/plots/plot_data.tcl noise SPECTRUM OUTPUT

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root measure trace.tcl]

namespace eval plotdata {}

# ramp voltage and its distance from the endpoint line from 0.35 to 1.15 V, in mV
proc plotdata::inl {path} {
    set lines {}
    foreach point [trace::endpoint_curve [trace::read $path] 0.35 1.15] {
        lappend lines [format "%.5f %.5f" [lindex $point 0] [expr {1e3 * [lindex $point 1]}]]
    }
    return $lines
}

# block of a device column: onoise.m.BLOCK.....mDEVICE, which carries that device's whole density
proc plotdata::block {name} {
    if {[regexp {^onoise\.m\.(x[^.]+)\..*\.m[^.]+$} $name -> block]} {
        if {[string match xbuf* $block]} {
            return buffers
        }
        return [string trimleft $block x]
    }
    if {[regexp {^onoise\.[a-z]} $name] && ![regexp {^onoise\.m\.} $name]} {
        return other
    }
    return ""
}

# output current density by block against frequency, with the total first
proc plotdata::noise {path} {
    if {[catch {open $path r} channel]} {
        error "spectrum file $path is missing"
    }
    set text [read $channel]
    close $channel

    set names {}
    set rows {}
    foreach line [split $text "\n"] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0 || [lindex $fields 0] in {temperature_c capacitance_f}} {
            continue
        }
        if {[lindex $fields 0] eq "frequency"} {
            set names $fields
            continue
        }
        if {[llength $names] == 0} {
            error "$path: data before the column names"
        }
        if {[llength $fields] != [llength $names]} {
            error "$path: a row of [llength $fields] fields against [llength $names] names"
        }
        foreach field $fields {
            if {![trace::finite $field]} {
                error "$path: not a number in \"$line\""
            }
        }
        lappend rows $fields
    }
    set total [lsearch -exact $names onoise_spectrum]
    if {$total < 0 || [llength $rows] == 0} {
        error "$path: no onoise_spectrum column or no rows"
    }

    set groups {}
    set columns {}
    foreach name $names index [lsearch -all $names *] {
        set group [block $name]
        if {$group ne ""} {
            dict lappend columns $group $index
            if {$group ni $groups} {
                lappend groups $group
            }
        }
    }
    set groups [lsort $groups]
    set lines [list "frequency total [join $groups " "]"]
    foreach row $rows {
        set line [list [lindex $row 0] [lindex $row $total]]
        foreach group $groups {
            set sum 0.0
            foreach index [dict get $columns $group] {
                set sum [expr {$sum + [lindex $row $index]}]
            }
            lappend line [format %.6e $sum]
        }
        lappend lines [join $line " "]
    }
    return $lines
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {$argc != 3 || [lindex $argv 0] ni {inl noise}} {
        puts stderr "usage: tclsh doc/plots/plot_data.tcl inl|noise INPUT OUTPUT"
        exit 1
    }
    lassign $argv kind input output
    if {[catch {plotdata::$kind $input} lines]} {
        puts stderr "plot data: $lines"
        exit 1
    }
    set channel [open $output w]
    puts $channel [join $lines "\n"]
    close $channel
}
