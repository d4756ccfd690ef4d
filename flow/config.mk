# onilck_ctrl through OpenROAD-flow-scripts on IHP SG13G2's stock cells (platform ihp-sg13g2).
# Read by the flow's Makefile as DESIGN_CONFIG; flow/run.sh sets ONILCK_ROOT (the project's root)
# and WORK_HOME (the run folder). docs/logic.md, section "The flow", has why each setting is as it
# is and what each run cost.

export DESIGN_NAME = onilck_ctrl
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES      = $(sort $(wildcard $(ONILCK_ROOT)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(ONILCK_ROOT)/flow/onilck_ctrl.sdc
# The SDC again after the tree is built (post_cts.tcl): SDC_FILE is unset by then.
export ONILCK_SDC         = $(ONILCK_ROOT)/flow/onilck_ctrl.sdc

# Timing: the kit's slow and fast Liberty in every session, so that repair sees both corners.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# Synthesis: 125 MHz leaves several ns at the slow corner, so ABC maps for area (fewer cells to
# place and route).
export ABC_AREA = 1

# Floorplan and placement: a sparse core, and a free site each side of every cell, so that
# neighbouring cells' pin-access vias do not meet (notes/flow-routing-cost.md). Placement is not
# timing-driven: the slack at 125 MHz is wide.
export CORE_UTILIZATION = 15
export PLACE_DENSITY    = 0.27
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 2
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1
export GPL_TIMING_DRIVEN = 0
# Tracks on the cells' grid (site 0.48 um, row 3.78 um = 9 x 0.42 um), none on TopMetal1/2, and
# the global router's capacity lowered by 0.3 on Metal2..Metal5.
export MAKE_TRACKS   = $(ONILCK_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(ONILCK_ROOT)/flow/fastroute.tcl
export MIN_ROUTING_LAYER = Metal2
export MAX_ROUTING_LAYER = Metal5

# Clock tree: Liberty's fanout limit of 8 binds the tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
# Timing repair after the tree with the SDC read again (propagated clocks): post_cts.tcl.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(ONILCK_ROOT)/flow/post_cts.tcl

# Routing: Via1_YY as the default Via1 from pin access on (pre_grt.tcl); the detailed router takes
# the access points that the global-routing stage stored instead of computing them again.
export PRE_GLOBAL_ROUTE_TCL = $(ONILCK_ROOT)/flow/pre_grt.tcl
export DETAILED_ROUTE_ARGS  = -no_pin_access -droute_end_iter 64 -verbose 1
# Fillers without decap cells, placed before detailed routing, and the detailed router's layer
# settings (pre_route.tcl).
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
export PRE_DETAIL_ROUTE_TCL = $(ONILCK_ROOT)/flow/pre_route.tcl
# The unrouted-net count after detailed routing (5_route_unrouted.rpt).
export POST_DETAIL_ROUTE_TCL = $(ONILCK_ROOT)/flow/post_route.tcl
# Antennas: repaired on the global routes by the flow, then, for what the detailed routes still
# leave, in post_route.tcl with the fillers removed; the flow's own repair after detailed routing
# is skipped: it runs with the fillers of pre_route.tcl in place, where the diode it inserts cannot
# be placed (DPL-0036), and routes it without pin access (-no_pin_access: DRT-0218).
export SKIP_ANTENNA_REPAIR_POST_DRT = 1
# The routed timing at each corner on the extracted parasitics (6_timing_slow.rpt, 6_timing_fast.rpt).
export POST_FINAL_REPORT_TCL = $(ONILCK_ROOT)/flow/final_timing.tcl

# The global-routing stage's repair stays: with the global routes' parasitics it mends a few setup
# misses of the slow corner (10 endpoints, -0.243 ns, in the flow bench's run of commit c3c1828).

# Cost: no per-stage metrics reports (the bench reads the hooks' reports), no drop analysis.
export SKIP_REPORT_METRICS = 1
export REPORT_CLOCK_SKEW   = 0
export PWR_NETS_VOLTAGES   =
export GND_NETS_VOLTAGES   =
