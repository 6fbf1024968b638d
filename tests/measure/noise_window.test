package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
set script [file join $root measure noise_window.tcl]
set cases [file join $root tests cases]

# run the script on one file; exit status and output
proc run_case {name} {
    global script cases
    set status [catch {exec tclsh $script [file join $cases $name] 2>@1} output]
    return [list $status $output]
}

proc figure {output pattern} {
    if {![regexp $pattern $output -> value]} {
        return -1
    }
    return $value
}

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance * abs($expected)}]
}

# white 1e-24 A^2/Hz on 10 pF: S*T/(2*C^2) = 2.5e-8 V^2, plus kT/C at 27 C
test noise-white-current {white spectrum gives S*T/(2*C^2)} -body {
    lassign [run_case noise_white.txt] status output
    set current [figure $output {current noise ([0-9.]+) uV}]
    list $status [near $current 158.114 0.01]
} -result {0 1}

test noise-white-total {kT/C is added in power at the file's temperature} -body {
    lassign [run_case noise_white.txt] status output
    set total [figure $output {noise_uv = ([0-9.]+)}]
    set reset [figure $output {reset kT/C ([0-9.]+) uV}]
    list [near $total 159.418 0.002] [near $reset 20.357 0.002]
} -result {1 1}

# 1e-20/f A^2/Hz from 1 Hz: S_f*T^2/C^2 * (ln(1/(pi*T*1 Hz)) + 3/2 - gamma - ln 2)
test noise-flicker {flicker spectrum against the closed form} -body {
    lassign [run_case noise_flicker.txt] status output
    set current [figure $output {current noise ([0-9.]+) uV}]
    set reset [figure $output {reset kT/C ([0-9.]+) uV}]
    list $status [near $current 168.01 0.01] [near $reset 22.24 0.002]
} -result {0 1 1}

test noise-shares-large-first {the larger device leads when it is the first column, generators left out} -body {
    lassign [run_case noise_white.txt] status output
    regexp -all -inline {share (\S+) ([0-9.]+) %} $output
} -result {{share large 75.000 %} large 75.000 {share small 25.000 %} small 25.000}

test noise-shares-large-second {the larger device leads when it is the second column} -body {
    lassign [run_case noise_white_swapped.txt] status output
    regexp -all -inline {share (\S+) ([0-9.]+) %} $output
} -result {{share large 75.000 %} large 75.000 {share small 25.000 %} small 25.000}

test noise-missing-file {a missing spectrum fails} -body {
    lassign [run_case noise_absent.txt] status output
    list $status [string match *noise_uv* $output]
} -result {1 0}

test noise-garbled {a field that is no number fails} -body {
    lassign [run_case noise_garbled.txt] status output
    list $status [string match *noise_uv* $output]
} -result {1 0}

test noise-no-capacitance {a file without the load capacitance fails} -body {
    lassign [run_case noise_no_capacitance.txt] status output
    list $status [string match *noise_uv* $output]
} -result {1 0}

test noise-no-total {a file without onoise_spectrum fails} -body {
    lassign [run_case noise_no_total.txt] status output
    list $status [string match *noise_uv* $output]
} -result {1 0}

cleanupTests
