# The flow's cost: where onilck_ctrl's routing time went, and what cut it

Trials of flow/run.sh (OpenROAD-flow-scripts, platform ihp-sg13g2, one thread each, two at a time
on a shared 8-core machine), 2026-12-20, the trees of commits 8161827 to 1ac6de3 with the settings
named (by make variables on flow/run.sh's command line for the trials); CPU is
user + sys from the flow's own per-stage logs ("Elapsed time ... CPU time"), layout from the flow's
logs. A trial stopped early is marked so; its figures are those of the stages it finished.

## What was seen

The first cut (a1: CORE_UTILIZATION 30, PLACE_DENSITY 0.45, tracks on the cells' grid, layer
adjustment 0.3, fillers before detailed routing): 3253 cells after synthesis (368 flip-flops),
42.6k um2, 3426 instances placed; global routing at 10.9 % of its (derated) capacity with no
overflow, and yet:
- pin access took 129 s of CPU in the global-routing stage (the flow calls `pin_access` there) and
  116 s again at the start of detailed routing;
- the detailed router's first pass took 293 s of CPU and left 957 markers, almost all Metal2:
  spacing (many between two shapes of one net) and shorts, in clusters of placed logic.
Stopped in the second pass; about 11 core-minutes spent by then. A profile (perf, 15 s of the
first pass) had 60 % in the maze search (FlexGridGraph::search, isExpandable, expand, getCosts).

## Causes and fixes

1. Abutting cells. IHP's pins are small Metal1 shapes a site or two apart, and every pin is reached
   by a Via1 whose Metal2 pad lands on the one vertical Metal2 track of its site. With cells
   abutting, the access patterns of neighbours conflict, and the pin-access search over rows of
   abutting cells is most of its cost. CELL_PAD_IN_SITES_GLOBAL_PLACEMENT 2 and
   CELL_PAD_IN_SITES_DETAIL_PLACEMENT 1 (one free site each side): pin access 129 s to 34 s (a2).
2. Pin access twice. The detailed router redid the global router's pin access. With
   `detailed_route -no_pin_access` (DETAILED_ROUTE_ARGS) it takes the access points stored in the
   database by the global-routing stage: the 116 s went (a2; the routed result is checked below).
3. The TopMetal tracks. The detailed router's grid takes the coordinates of every layer's tracks;
   the platform's TopMetal1 (2.28 um) and TopMetal2 (4.0 um) tracks lie off the 0.48 x 0.42 grid
   and add about a third more grid lines in each direction. Those layers carry only the power
   grid: without their tracks the first pass was about 18 % faster on the same global routes
   (a trial from a2's database: 10 % / 20 % / 30 % of the pass at 21 / 52 / 57 s against 26 / 63 /
   70 s).
4. The Via1 variant. With Via1_YY as the default via (Metal2 pad along Metal2's direction, Metal1
   pad along the pins' long side; `detailed_route_set_default_via` before pin access and routing)
   pin access fell from 35 to 26 s (a8).
5. Wrong-way routing. With Metal2 to Metal5 unidirectional (`detailed_route_set_unidirectional_layer`)
   the first pass took 132 s against about 180 s on the same database (a8's).
6. Density. Lower is faster: CORE_UTILIZATION 45 / PLACE_DENSITY 0.65 took 245 s for the first
   pass (a7), 30 / 0.45 about 180 s (a8), 20 / 0.35 123 s (a9), with fewer markers at the lower
   densities (786 at 20 % against 919 at 45 %).

Not effective: raising Metal2's layer adjustment to 0.6 (its demand is pin access, 6327 against
6829 before, a6); the detailed-placement padding at 2 sites with the placement density raised to
0.65 to fit it (a4: 209 s, 761 markers); the fillers before or after routing, and
`set_routing_layers` Metal1-Metal5 for the detailed router (no change in the first pass's pace).

## Attempts

| run | settings (beyond the first cut) | result |
|---|---|---|
| a1 | the first cut | stopped in pass 2: pin access 129 + 116 s, pass 1 293 s, 957 markers |
| a2 | pads 2/1, -no_pin_access | stopped in pass 1 (stopped with a3 by mistake): pin access 34 s, pass 1 at 50 % after 132 s |
| a3 | a2 at 45 % / 0.6 | stopped in pass 1 |
| a4 | pads 3/2, density 0.65 | stopped in pass 3: pass 1 209 s (761), pass 2 158 s (218) |
| a5 | a2 without TopMetal tracks | stopped in pass 4: pre-routing stages 113 s, pass 1 192 s (870), pass 2 143 s (221), pass 3 103 s (171) |
| a6 | a5, Metal2 adjustment 0.6 | stopped in pass 1 |
| a7 | a5 at 45 % / 0.65, pads 1/1 | stopped in pass 2: pass 1 245 s (919) |
| a8 | a5 with Via1_YY | stopped at the end of pass 1 (about 180 s) |
| h10 | a8's database, unidirectional Metal2..Metal5 | stopped in pass 2: pass 1 132 s (921) |
| a9 | a8 at 20 % / 0.35 | stopped in pass 4: pass 1 123 s (786), pass 2 112 s (164), pass 3 67 s (70) |
| h12 | a9's database, Via1_YY_s (0.72 um Metal2 pad, Metal2's least area) and unidirectional | stopped in pass 1: more markers (662 at 80 %) |
| a11 | 15 % / 0.27, pads 2/1, Via1_YY, unidirectional | stopped in pass 2: pass 1 90 s (938) |
| flowsim | a11's settings as committed (c3c1828), placement not timing-driven, two threads | clean: passes 988, 33, 16, 0; 6.75 core-minutes, 4.35 min wall |
| flowsim3 | the same, one thread (93679ba) | clean, the same figures; 7.01 core-minutes, 7.1 min wall |
| flowsim4 | the same (1ac6de3, the SDC's comments only changed), one thread | clean, the same figures; 6.85 core-minutes, 6.9 min wall |
| e1 | flowsim3 at 20 % / 0.35 | clean: passes 1036, 45, 26, 0; 8.13 core-minutes |
| e3 | flowsim3 with pads 3/2, density 0.35 | clean: passes 837, 26, 12, 0; 7.15 core-minutes |

The Metal2 least area (AREA 0.144 um2 in the technology LEF, against 0.058 um2 of a Via1 pad) is
why so many first-pass markers sit on Metal2: every pad that does not run on into a wire needs a
patch 0.72 um long, and patches meet their neighbours. Pads made long enough from the start
(Via1_YY_s, h12) only moved the conflicts.

## Where it stands

The committed settings route clean in four passes and cost about 7 core-minutes a run (6.75 with
two threads, 7.01 and 6.85 with one, on a machine loaded 8 to 9 of 8 cores; e1 and e3 ran two at once
beside other work): synthesis to clock tree about 0.8, global routing 1.0 (pin access about
0.5 of it), detailed routing 3.7 to 4.2 (two full passes of about 1.6 each), the final stage 0.2,
and ORFS's make and Python around the stages about 0.8. That is over the 6 aimed at. The two full
passes are what is left: the first pass leaves 800 to 1000 Metal2 markers at every density and
padding tried, and the second mends all but a few dozen. Not tried: a power grid without the
Metal1-to-TopMetal1 via stacks at each rail crossing, fewer pin-access points
(`pin_access -min_access_points`, which the flow's global-routing script does not pass).
