# usage: tclsh measure/noise_window.tcl ?spectrum_file? (default $SIGNOFF_DIR/noise_spectrum.txt)

set window 5.0e-6
set boltzmann 1.380649e-23

proc fail {message} {
    puts stderr "noise_window: $message"
    exit 1
}

# string is double also takes NaN and Inf, which a spectrum never holds
proc is_number {text} {
    if {![string is double -strict $text]} {
        return 0
    }
    set magnitude [expr {abs(double($text))}]
    return [expr {$magnitude == $magnitude && $magnitude < 1e300}]
}

# spectrum file
if {[llength $argv] > 0} {
    set path [lindex $argv 0]
} elseif {[info exists env(SIGNOFF_DIR)]} {
    set path [file join $env(SIGNOFF_DIR) noise_spectrum.txt]
} else {
    fail "no spectrum file given and SIGNOFF_DIR is not set"
}
if {[catch {open $path r} channel]} {
    fail "cannot read $path"
}
set lines [split [read $channel] "\n"]
close $channel

set names {}
set rows {}
foreach line $lines {
    set fields [regexp -all -inline {\S+} $line]
    if {[llength $fields] == 0} {
        continue
    }
    set key [lindex $fields 0]
    if {$key eq "temperature_c" || $key eq "capacitance_f"} {
        if {[llength $fields] != 2 || ![is_number [lindex $fields 1]]} {
            fail "bad line: $line"
        }
        set meta($key) [lindex $fields 1]
    } elseif {![is_number $key]} {
        if {[llength $names] > 0 || [llength $rows] > 0} {
            fail "unexpected header: $line"
        }
        set names $fields
    } else {
        foreach field $fields {
            if {![is_number $field]} {
                fail "not a number in: $line"
            }
        }
        lappend rows $fields
    }
}

foreach key {temperature_c capacitance_f} {
    if {![info exists meta($key)]} {
        fail "$key missing in $path"
    }
}
set capacitance $meta(capacitance_f)
set kelvin [expr {$meta(temperature_c) + 273.15}]
if {$capacitance <= 0 || $kelvin <= 0} {
    fail "capacitance or temperature out of range"
}
if {[llength $names] < 2} {
    fail "no column names in $path"
}
set columns [llength $names]
if {[llength $rows] < 2} {
    fail "fewer than two spectrum points in $path"
}
set previous 0.0
foreach row $rows {
    if {[llength $row] != $columns} {
        fail "row of [llength $row] fields against $columns names"
    }
    set frequency [lindex $row 0]
    if {$frequency <= $previous} {
        fail "frequencies must rise and be positive"
    }
    set previous $frequency
    for {set column 1} {$column < $columns} {incr column} {
        if {[lindex $row $column] < 0} {
            fail "negative density at $frequency Hz"
        }
    }
}

# density between two points, log-log where both are positive
proc density {f f0 f1 s0 s1} {
    if {$s0 > 0 && $s1 > 0} {
        return [expr {$s0 * exp(log($s1 / $s0) * log($f / $f0) / log($f1 / $f0))}]
    }
    return [expr {$s0 + ($s1 - $s0) * ($f - $f0) / ($f1 - $f0)}]
}

# window weight sin^2(pi f T)/(pi f)^2, or its mean above a few times 1/T
set pi [expr {acos(-1)}]
set corner [expr {10.0 / $window}]
proc weight {f} {
    global pi window corner
    set x [expr {$pi * $f}]
    if {$f >= $corner} {
        return [expr {0.5 / ($x * $x)}]
    }
    set s [expr {sin($x * $window)}]
    return [expr {$s * $s / ($x * $x)}]
}

# sub-steps fine enough for the window's ripple (1/T) and for the log spacing
proc integrate_segment {f0 f1 s0 s1} {
    global window corner
    set width [expr {$f1 - $f0}]
    set count 4
    if {$f0 < $corner} {
        set ripple [expr {int(ceil(40.0 * $width * $window))}]
        if {$ripple > $count} {
            set count $ripple
        }
    }
    set logarithmic [expr {int(ceil(50.0 * log($f1 / $f0)))}]
    if {$logarithmic > $count} {
        set count $logarithmic
    }
    # trapezoid in log f, because the spectrum spans nine decades
    set u0 [expr {log($f0)}]
    set step [expr {(log($f1) - $u0) / $count}]
    set sum 0.0
    for {set i 0} {$i <= $count} {incr i} {
        set f [expr {exp($u0 + $i * $step)}]
        set term [expr {[density $f $f0 $f1 $s0 $s1] * [weight $f] * $f}]
        if {$i == 0 || $i == $count} {
            set term [expr {$term / 2.0}]
        }
        set sum [expr {$sum + $term}]
    }
    return [expr {$sum * $step}]
}

# whole output spectrum and each device's own total
# a generator column (NAME.id, NAME_thermal) is skipped where its device's column is present
set total_column [lsearch -exact $names onoise_spectrum]
if {$total_column < 1} {
    fail "no onoise_spectrum column in $path"
}
foreach name $names {
    set known($name) 1
}
set used [list $total_column]
for {set column 1} {$column < $columns} {incr column} {
    set name [lindex $names $column]
    if {$column == $total_column || ![string match onoise* $name]} {
        continue
    }
    if {[regexp {^(.*)[._][^._]+$} $name -> parent] && [info exists known($parent)]} {
        continue
    }
    lappend used $column
}

foreach column $used {
    set total($column) 0.0
}
for {set index 1} {$index < [llength $rows]} {incr index} {
    set low [lindex $rows [expr {$index - 1}]]
    set high [lindex $rows $index]
    foreach column $used {
        set total($column) [expr {$total($column) + [integrate_segment \
            [lindex $low 0] [lindex $high 0] [lindex $low $column] [lindex $high $column]]}]
    }
}

set whole $total($total_column)
set current_squared [expr {$whole / ($capacitance * $capacitance)}]
set reset_squared [expr {$boltzmann * $kelvin / $capacitance}]
set noise [expr {sqrt($current_squared + $reset_squared) * 1e6}]

puts [format "capacitance %.4g F at %.1f C" $capacitance $meta(temperature_c)]
puts [format "current noise %.2f uV rms, reset kT/C %.2f uV rms" \
    [expr {sqrt($current_squared) * 1e6}] [expr {sqrt($reset_squared) * 1e6}]]

# shares of the spectrum integral, largest first
set shares {}
foreach column [lrange $used 1 end] {
    set share 0.0
    if {$whole > 0} {
        set share [expr {100.0 * $total($column) / $whole}]
    }
    regsub {^onoise[._]} [lindex $names $column] {} device
    lappend shares [list $device $share]
}
foreach entry [lsort -real -decreasing -index 1 $shares] {
    puts [format "share %s %.3f %%" {*}$entry]
}

puts "note: noise_uv is an estimate from the .noise current spectrum, weighted by the [expr {$window * 1e6}] us window, plus reset kT/C. ngspice has no periodic noise analysis."
puts [format "noise_uv = %.3f" $noise]
