# the stock metrics give only the worst slack over all corners
set report [open [file join $::env(REPORTS_DIR) 6_corner_slack.rpt] w]
foreach corner $::env(CORNERS) {
    puts $report "slack $corner setup [format %.4f [sta::worst_slack -corner $corner -max]]"
    puts $report "slack $corner hold [format %.4f [sta::worst_slack -corner $corner -min]]"
}
close $report
