package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
set flow_cases [file join $root tests cases]
set flow_script [file join $root flow flow.tcl]
source [file join $root flow flow_report.tcl]

proc flow_case {name} {
    global flow_cases
    return [file join $flow_cases $name]
}

proc flow_figures {final corner_report} {
    return [flow_report::figures [flow_case flow_route_metrics.json] [flow_case $final] [flow_case $corner_report] {slow fast}]
}

# run the bench script on a stand-in flow; exit status and output
proc run_flow {stub} {
    global root flow_cases flow_script
    set work [file join $root build tests flow $stub]
    file delete -force $work
    file mkdir $work
    set status [catch {exec env FLOW_HOME=[file join $flow_cases $stub] SIGNOFF_DIR=$work tclsh $flow_script 2>@1} output]
    return [list $status $output]
}

set flow_expected {
    setup_slack_ns -0.3125 setup_slack_slow_ns -0.3125 setup_slack_fast_ns 81.2035
    hold_slack_ns 0.2080 hold_slack_slow_ns 0.4512 hold_slack_fast_ns 0.2080
    violations 7 route_drc_violations 3 antenna_violations 1 slew_violations 2
    capacitance_violations 0 fanout_violations 1
    cell_count 210 area_um2 2205.87
}

# corner slack
test flow-slack-slow-first {the worse setup slack is listed first, the worse hold slack second} -body {
    set slack [flow_report::read_corner_slack [flow_case flow_corner_slack.txt] {slow fast}]
    list [flow_report::worst $slack setup] [flow_report::worst $slack hold]
} -result {-0.3125 0.208}

test flow-slack-fast-first {the worse setup slack is listed second, the worse hold slack first} -body {
    set slack [flow_report::read_corner_slack [flow_case flow_corner_slack_fast_first.txt] {slow fast}]
    list [flow_report::worst $slack setup] [flow_report::worst $slack hold]
} -result {-0.3125 0.208}

test flow-slack-garbled {a slack that is no number fails} -body {
    flow_report::read_corner_slack [flow_case flow_corner_slack_garbled.txt] {slow fast}
} -returnCodes error -match glob -result {setup slack of corner fast is not a number: 81.2O35}

test flow-slack-one-corner {a report without the fast corner fails} -body {
    flow_report::read_corner_slack [flow_case flow_corner_slack_one_corner.txt] {slow fast}
} -returnCodes error -match glob -result {no setup slack of corner fast in *}

test flow-slack-unconstrained {the timer's infinite slack of an unconstrained corner fails} -body {
    flow_report::read_corner_slack [flow_case flow_corner_slack_unconstrained.txt] {slow fast}
} -returnCodes error -match glob -result {hold slack of corner fast is out of range: *}

test flow-slack-other-report {a line of another report fails} -body {
    flow_report::read_corner_slack [flow_case flow_corner_slack_other_report.txt] {slow fast}
} -returnCodes error -match glob -result {unparsed line in *: worst slack max -0.31}

test flow-slack-unknown-corner {a corner that the flow was not given fails} -body {
    flow_report::read_corner_slack [flow_case flow_corner_slack.txt] {slow typical}
} -returnCodes error -match glob -result {unknown corner fast in *}

test flow-slack-missing {a missing report fails} -body {
    flow_report::read_corner_slack [flow_case flow_corner_slack_absent.txt] {slow fast}
} -returnCodes error -match glob -result {cannot read *}

# figures of a whole run
test flow-figures {slack, violations and cells of a known run} -body {
    flow_figures flow_final_metrics.json flow_corner_slack.txt
} -result [string trim [regsub -all {\s+} $flow_expected " "]]

test flow-figures-fast-first {the corner order does not change the figures} -body {
    flow_figures flow_final_metrics.json flow_corner_slack_fast_first.txt
} -result [string trim [regsub -all {\s+} $flow_expected " "]]

test flow-figures-missing-metric {final metrics without the capacitance count fail} -body {
    flow_figures flow_final_metrics_no_cap.json flow_corner_slack.txt
} -returnCodes error -result {metric finish__timing__drv__max_cap missing}

test flow-figures-garbled-count {a count that is no number fails} -body {
    flow_figures flow_final_metrics_garbled.json flow_corner_slack.txt
} -returnCodes error -result {finish__timing__drv__max_slew is not a count: two}

test flow-figures-truncated {a truncated metrics file fails} -body {
    flow_figures flow_final_metrics_truncated.json flow_corner_slack.txt
} -returnCodes error -match glob -result {* holds no metric table}

test flow-figures-no-fanout-limit {a fanout count without a fanout limit fails} -body {
    flow_figures flow_final_metrics_no_fanout_limit.json flow_corner_slack.txt
} -returnCodes error -match glob -result {no max fanout limit was set *}

test flow-figures-sign {a corner report against the flow's own worst slack of the other sign fails} -body {
    flow_figures flow_final_metrics_sign.json flow_corner_slack.txt
} -returnCodes error -match glob -result {worst setup slack -0.3125 of * differs from finish__timing__setup__ws 0.312538}

test flow-figures-missing-file {missing final metrics fail} -body {
    flow_figures flow_final_metrics_absent.json flow_corner_slack.txt
} -returnCodes error -match glob -result {cannot read *}

# bench script on stand-in flows
test flow-script-finished {a finished flow prints every figure} -body {
    lassign [run_flow flow_stub_finished] status output
    set printed {}
    foreach line [split $output "\n"] {
        regexp {^(\S+) = (\S+)$} $line -> name value
        lappend printed $name $value
    }
    list $status $printed
} -result [list 0 [string trim [regsub -all {\s+} $flow_expected " "]]]

test flow-script-stopped {a flow that stops fails} -body {
    lassign [run_flow flow_stub_stopped] status output
    list $status [string match "*the flow stopped*" $output] [string match "* = *" $output]
} -result {1 1 0}

test flow-script-empty {a flow that ends without a finished design fails} -body {
    lassign [run_flow flow_stub_empty] status output
    list $status [string match "*left no 6_final.odb*" $output] [string match "* = *" $output]
} -result {1 1 0}

test flow-script-no-flow {a missing flow fails} -body {
    lassign [run_flow flow_stub_absent] status output
    list $status [string match "*no flow Makefile*" $output]
} -result {1 1}

cleanupTests
