# SLACK AT EACH CORNER
# Worst setup and hold slack of the routed design on its extracted parasitics,
# one corner at a time, with the SDC's derates. Recovery, removal and the
# clock gate's own checks count with setup and hold.
set slack_report $::env(REPORTS_DIR)/6_corner_slack.rpt
set slack_file [open $slack_report w]
foreach corner $::env(CORNERS) {
  foreach {figure delay} {setup max hold min} {
    set worst ""
    foreach path_end [find_timing_paths -corner $corner -path_delay $delay -sort_by_slack] {
      set slack [sta::time_sta_ui [$path_end slack]]
      if {$worst eq "" || $slack < $worst} {
        set worst $slack
      }
    }
    if {$worst eq ""} {
      puts $slack_file "$corner $figure none"
    } else {
      puts $slack_file [format "%s %s %.4f" $corner $figure $worst]
    }
  }
}
close $slack_file

set paths_report $::env(REPORTS_DIR)/6_corner_paths.rpt
foreach corner $::env(CORNERS) {
  report_checks -corner $corner -path_delay min_max -format full_clock_expanded \
    -fields {slew cap} -digits 4 >> $paths_report
}
