# After the flow's final stage has read the extracted parasitics (RCX): the worst setup and hold
# slack at each corner (OpenSTA's worst_slack over every path group), then each group's worst
# endpoints and the worst paths, one report a corner (6_timing_CORNER.rpt).
foreach corner $::env(CORNERS) {
  set rpt $::env(REPORTS_DIR)/6_timing_$corner.rpt
  set fh [open $rpt w]
  puts $fh "corner: $corner"
  puts $fh "== setup =="
  puts $fh "worst slack [format %.4f [worst_slack -max -corner $corner]]"
  puts $fh "== hold =="
  puts $fh "worst slack [format %.4f [worst_slack -min -corner $corner]]"
  puts $fh "== paths =="
  close $fh
  report_checks -path_delay max -corner $corner -format end -digits 4 >> $rpt
  report_checks -path_delay min -corner $corner -format end -digits 4 >> $rpt
  report_checks -path_delay max -corner $corner -format full_clock_expanded -digits 4 >> $rpt
  report_checks -path_delay min -corner $corner -format full_clock_expanded -digits 4 >> $rpt
}
