# worst slack at each corner, for the flow's figures
set report [open $::env(REPORTS_DIR)/6_corners.rpt w]
set flags [get_ports {above below}]
foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    foreach {name from} [list $check {} flag_$check $flags] {
      if { $from == "" } {
        set path [lindex [find_timing_paths -corner $corner -path_delay $delay -sort_by_slack] 0]
      } else {
        set path [lindex [find_timing_paths -from $from -corner $corner -path_delay $delay \
                            -sort_by_slack] 0]
      }
      if { $path == "" } {
        puts $report "$corner $name none"
      } else {
        puts $report "$corner $name [sta::format_time [$path slack] 4]"
      }
    }
  }
}
close $report
