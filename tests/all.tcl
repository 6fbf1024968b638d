package require tcltest
namespace import ::tcltest::*

configure -testdir [file join [file dirname [file normalize [info script]]] measure] -file *.test -singleproc 1
proc tcltest::cleanupTestsHook {} {
    variable numTests
    set ::passed $numTests(Passed)
    set ::failed $numTests(Failed)
}
set passed 0
set failed 0
runAllTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0 || $passed == 0}]
