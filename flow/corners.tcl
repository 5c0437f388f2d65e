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

# power with the trim, its reference counter and the register port at rest, their
# clock gates' enables held low, after the final report has taken the default activity
set idle $::env(REPORTS_DIR)/6_idle_power.rpt
set report [open $idle w]
puts $report "idle report_power"
close $report
foreach gate {u_trim.u_clock.u_cell u_trim.u_gate.u_clock.u_cell u_registers.u_clock.u_cell} {
  set_power_activity -pins [get_pins $gate/GATE] -activity 0 -duty 0
}
foreach corner $::env(CORNERS) {
  set report [open $idle a]
  puts $report "Corner: $corner"
  close $report
  report_power -corner $corner >> $idle
}
