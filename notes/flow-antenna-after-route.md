# The flow stopped at the detailed router's antenna repair

- Seen: `python3 benches/flow.py` on the sequencer with the zero choice (the working tree after
  4ce2c70, 2026-12-21) and on the bank search's new decision (its own branch) stopped in the
  detailed-routing stage: the detailed routes left one antenna violation (two on the other
  tree) that the global routes' repair had not seen, the flow's repair after detailed routing
  inserted a diode, and its legalisation failed among the fillers (DPL-0036, "Use remove_fillers
  before detailed placement"). The trees before had no antenna left after detailed routing, so
  that repair never acted.
- Cause: flow/pre_route.tcl places the fillers before detailed routing (so the router sees them),
  and the flow's detail_route.tcl repairs antennas after that routing with the fillers in place.
- First fix tried: the same repair in flow/post_route.tcl with the fillers removed and placed
  again, routed with the stage's arguments: the router stopped at the new diode's pin (DRT-0218,
  "Guide is not connected to design"), which -no_pin_access (DETAILED_ROUTE_ARGS, the access
  points that global routing stored) leaves without an access point. A ratio margin of 20 % on
  the global routes' repair (repair_antennas -ratio_margin) did not remove the violation either:
  the detailed route of that net was 4.7 times over its ratio, the global one within it.
- Fix: SKIP_ANTENNA_REPAIR_POST_DRT = 1 (flow/config.mk) and, in flow/post_route.tcl, while an
  antenna is left (at most 3 rounds): remove the fillers, repair_antennas, place the fillers, and
  route again with the stage's arguments less -no_pin_access. On the zero choice's tree: one
  round, no antenna left, 0 DRC markers, 0 unrouted nets, setup 0.4466 ns and hold 0.0762 ns
  (worst of slow and fast), 6.61 core-minutes against 3.6 to 4 for the runs that stopped.
