# Before detailed routing: fillers (FILL_CELLS: no decap cells) placed first, so the router sees
# them; the default Via1 as at pin access (pre_grt.tcl); no wrong-way routing on Metal2 to Metal5
# (every layer has tracks both ways; wrong-way jogs beside the pins' Metal2 pads made spacing
# markers and widened the maze search).
filler_placement $::env(FILL_CELLS)
check_placement
detailed_route_set_default_via Via1_YY
foreach layer {Metal2 Metal3 Metal4 Metal5} {
  detailed_route_set_unidirectional_layer $layer
}
