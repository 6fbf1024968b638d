# runs every test file in its own tclsh; a file that stops before its summary counts as failed

set folder [file join [file dirname [file normalize [info script]]] measure]
set files [lsort [glob -nocomplain -directory $folder *.test]]
if {[llength $files] == 0} {
    puts "no test files in $folder"
    exit 1
}

set passed 0
set failed 0
set broken {}
foreach file $files {
    set status [catch {exec [info nameofexecutable] $file 2>@1} output]
    puts $output
    if {![regexp -line {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+\d+\s+Failed\s+(\d+)} $output -> total pass fail]} {
        lappend broken [file tail $file]
        continue
    }
    incr passed $pass
    incr failed $fail
    if {$status && $fail == 0} {
        lappend broken [file tail $file]
    }
}

foreach file $broken {
    puts "test file stopped or exited with an error: $file"
}
puts "$passed passed, $failed failed, [llength $broken] broken files"
exit [expr {$failed > 0 || $passed == 0 || [llength $broken] > 0}]
