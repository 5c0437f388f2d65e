# worst slack at each corner, for the flow's figures
set report [open $::env(REPORTS_DIR)/6_corners.rpt w]
foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set path [lindex [find_timing_paths -corner $corner -path_delay $delay -sort_by_slack] 0]
    if { $path == "" } {
      puts $report "$corner $check none"
    } else {
      puts $report "$corner $check [sta::format_time [$path slack] 4]"
    }
  }
}
close $report
