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
