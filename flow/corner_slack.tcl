# worst setup and hold slack of each corner, beside the flow's finish report
set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    puts $report "$corner $check [format %.4f [sta::worst_slack -corner $corner -$delay]]"
  }
}
close $report
