# LADCOL decimator slack per corner

# Report each corner's worst endpoints after the final report
# The stock final report gives the worst over both corners only.
set report [file join $::env(REPORTS_DIR) 6_corner_slack.rpt]
set channel [open $report w]
close $channel
foreach corner {slow fast} {
  foreach check {max min} {
    set channel [open $report a]
    puts $channel "corner $corner path_delay $check"
    close $channel
    report_checks -path_delay $check -corner $corner -format end -group_path_count 1 >> $report
  }
}
