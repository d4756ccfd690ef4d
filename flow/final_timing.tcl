# After the flow's final stage has read the extracted parasitics (RCX): the worst setup and hold
# slack and the worst paths at each corner, one report a corner (6_timing_CORNER.rpt).
foreach corner $::env(CORNERS) {
  set rpt $::env(REPORTS_DIR)/6_timing_$corner.rpt
  set fh [open $rpt w]
  puts $fh "corner: $corner"
  puts $fh "== setup =="
  close $fh
  report_worst_slack -max -corner $corner -digits 4 >> $rpt
  set fh [open $rpt a]
  puts $fh "== hold =="
  close $fh
  report_worst_slack -min -corner $corner -digits 4 >> $rpt
  set fh [open $rpt a]
  puts $fh "== paths =="
  close $fh
  report_checks -path_delay max -corner $corner -format full_clock_expanded -digits 4 >> $rpt
  report_checks -path_delay min -corner $corner -format full_clock_expanded -digits 4 >> $rpt
}
