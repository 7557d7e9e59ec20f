# after the flow's final report: each corner's worst setup and hold slack (recovery and removal included), the
# recovery and removal slack of the fbclk flops, and the antenna check of the final layout, for benches/flow.py
set rpt [open $::env(REPORTS_DIR)/6_mapid.rpt w]
foreach corner $::env(CORNERS) {
  foreach {check delay} {setup_slack max hold_slack min} {
    set ends [find_timing_paths -path_delay $delay -scenes $corner -sort_by_slack]
    if { [llength $ends] == 0 } {
      error "no $delay paths at the $corner corner"
    }
    puts $rpt "$check $corner [sta::format_time [[lindex $ends 0] slack] 4]"
  }
  # recovery and removal of the fbclk flops, reset from reset_sync: a corner without them fails the bench
  set fb_async [all_registers -clock fbclk -async_pins]
  foreach {check delay} {fb_recovery_slack max fb_removal_slack min} {
    set ends [find_timing_paths -to $fb_async -path_delay $delay -scenes $corner -sort_by_slack]
    if { [llength $ends] == 0 } {
      error "no fbclk $check paths at the $corner corner"
    }
    puts $rpt "$check $corner [sta::format_time [[lindex $ends 0] slack] 4] [llength $fb_async] pins"
  }
}
puts $rpt "antenna_violations [check_antennas -report_file $::env(REPORTS_DIR)/6_antennas.rpt]"
close $rpt
