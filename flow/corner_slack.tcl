# worst slack and path at each corner, on the extracted layout
set slack_report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
    puts $slack_report "corner $corner"
    puts $slack_report "setup [format %.4f [sta::worst_slack -corner $corner -max]]"
    puts $slack_report "hold [format %.4f [sta::worst_slack -corner $corner -min]]"
}
close $slack_report

set paths $::env(REPORTS_DIR)/6_corner_paths.rpt
file delete $paths
foreach corner $::env(CORNERS) {
    report_checks -path_delay max -scenes $corner -format full_clock_expanded >> $paths
    report_checks -path_delay min -scenes $corner -format full_clock_expanded >> $paths
}
