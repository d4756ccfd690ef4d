# After detailed routing: an antenna the detailed routes still leave (the global-routing stage's
# repair, with its margin, works on the global routes) is repaired here, with the fillers out of the
# way: repair_antennas legalises its diode by detailed placement, which fails among fillers
# (DPL-0036), and the detailed router needs the diode's pin access, which -no_pin_access (the
# stage's DETAILED_ROUTE_ARGS) does not compute (DRT-0218): so remove the fillers, repair, place the
# fillers again, and route again with the stage's arguments less -no_pin_access (all_args of the
# flow's detail_route.tcl, which sources this hook); at most 3 rounds.
set antenna_rounds 0
while { [check_antennas] && $antenna_rounds < 3 } {
  remove_fillers
  repair_antennas
  check_placement
  filler_placement $::env(FILL_CELLS)
  detailed_route {*}[lsearch -all -inline -not -exact $::all_args -no_pin_access]
  incr antenna_rounds
}
puts "post_route: $antenna_rounds antenna repair rounds after detailed routing"
# After detailed routing: the signal nets that connect two or more pins and have no routed wire,
# written to 5_route_unrouted.rpt as "unrouted nets: N" (each such net named on a line before it).
set unrouted 0
set checked 0
set fh [open $::env(REPORTS_DIR)/5_route_unrouted.rpt w]
foreach net [[ord::get_db_block] getNets] {
  if { [$net isSpecial] } { continue }
  set type [$net getSigType]
  if { $type == "POWER" || $type == "GROUND" } { continue }
  if { [llength [$net getITerms]] + [llength [$net getBTerms]] < 2 } { continue }
  incr checked
  if { [$net getWire] == "NULL" } {
    puts $fh "unrouted net: [$net getName]"
    incr unrouted
  }
}
puts $fh "signal nets checked: $checked"
puts $fh "unrouted nets: $unrouted"
close $fh
puts "post_route: $unrouted unrouted of $checked signal nets"
