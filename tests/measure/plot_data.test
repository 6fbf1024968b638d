package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root doc plots plot_data.tcl]
set cases [file join $root tests cases]

test noise-groups "device densities summed by block, flicker parts left out" -body {
    set lines [plotdata::noise [file join $cases noise_blocks.txt]]
    list [lindex $lines 0] [lindex $lines 1]
} -result {{frequency total buffers dac mirror other} {1.0e+00 9.04e-25 1.000000e-27 3.000000e-25 6.000000e-25 3.000000e-27}}

test noise-block-names "block of each kind of column" -body {
    lmap name {onoise.m.xdac.x12.msky130_fd_pr__nfet_01v8 onoise.m.xdac.x12.msky130_fd_pr__nfet_01v8.id
               onoise.m.xbuf3.x0.msky130_fd_pr__pfet_01v8_hvt onoise.riref onoise_spectrum} {
        plotdata::block $name
    }
} -result {dac {} buffers other {}}

test noise-missing "a missing spectrum fails" -body {
    plotdata::noise [file join $cases absent.txt]
} -returnCodes error -match glob -result {*missing*}

test noise-garbled "a garbled spectrum fails" -body {
    plotdata::noise [file join $cases noise_garbled.txt]
} -returnCodes error -match glob -result {*not a number*}

test noise-no-total "a spectrum without its total fails" -body {
    plotdata::noise [file join $cases noise_no_total.txt]
} -returnCodes error -match glob -result {*no onoise_spectrum*}

test inl-garbled "a garbled ramp fails" -body {
    plotdata::inl [file join $cases trace_garbled.txt]
} -returnCodes error -match glob -result {*not a number*}

cleanupTests
