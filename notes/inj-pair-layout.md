# inj_pair's layout: what was drawn, what the checks found, and the kick's charge on the extraction

Where it stands: the drawn cell of commit 240fe52 (XK1 16u / 32u, attempt 4, and the tail XJt 144u,
attempt 5 below) passes its sign-off (`signoff run signoff/inj_pair.toml` on 240fe52: SIGNOFF PASS;
zero DRC errors, LVS match, kick.charge_pc 3.042 / 1.678 / 4.470 pC at typical / slow / fast on the
extraction against at least 1.42, the planted layout fault caught by LVS). The sections below up to
attempt 3 describe the cell of f9f8781 (XK1 10u / 20u, XJt 120u), which missed the row at slow;
attempt 4 the cell of f79bad0 (XJt 120u).

layout/inj_pair.py draws the cell with the kit's PCells (SG13_dev: nmos, pmos, ntap1, ptap1) and its
own straps and vias, in layout/bank_inj.py's style (2 um fingers in rows of 3 um pitch, Metal2 bars
over each row, Metal3 straps beside each array). Its floorplan is in its header; in short:

- The cell (37.86 x 98.00 um, 3710 um2) sits left of bank_inj with its origin (the middle of its
  right edge) on bank_inj's left edge (x = -29.0 um there) at y = 0; its outp and outn TopMetal1
  spine pieces and its vdd and vss Metal4 rails lie at bank_inj's heights and abut bank_inj's.
  The two GDS placed so in one cell (a throwaway script, not in the tree) passed the kit's KLayout
  deck (`signoff run` of a scratch configuration with `--only drc`, on the tree of f9f8781 with the
  final layout). Not rerun on f79bad0, whose cell grew only at its left edge, away from bank_inj.
- The pair and the tail are an upper half and its mirror image about the tank's axis (y = 0): XJt's
  60 fingers as 2 rows of 15 on each side of the axis, XJp's 100 fingers as 5 rows of 20 above them
  and XJn's as their image below. js is one Metal3 strap between the pair's sources and the tail's
  drains; kg is one Metal3 strap between XK2's drains and the tail's gate bars, 0.7 um from each.
- The driver (XK1, XK2) is left of the kg strap, PMOS above y = 0 in one NWell, NMOS below.
- Since f79bad0 (XK1 16u / 32u: XK1p one row of 16 fingers, XK1n one row of 8) the cell is
  40.92 x 98.00 um (4010 um2); only the driver's left part grew (3.06 um), nothing else moved.

## DRC and LVS (`signoff run signoff/inj_pair.toml --only drc,lvs -j 2`)

LVS matched on the first GDS. DRC failed two rules there:

- M2.b (2) at the kg strap: the driver's PMOS drain bars (kg) ran 0.15 um above the tail's gate bars
  (kg too), both reaching the strap from opposite sides, a notch under 0.21 um. V2.b (1): the
  driver's NMOS drain bar's Via2 and the tail's lower gate bar's Via2 on the same strap were 0.16 um
  apart. Cause: the driver's rows were placed without regard to where the tail's gate bars meet the
  strap. Fix: the driver's rows moved so that their drain bars meet the strap between the tail's
  gate bars (0.65 um and more from them).

With the drain and source pads exchanged (attempt 3 below) a first build failed both checks: the
straps' ends still followed the old bar heights (M3.c1, Via2 without its Metal3 endcap, 7; LVS found
the outp strap and a driver source strap short of their rows), and the driver's drain bars, now at
the rows' bottom, met the tail's gate bars on the kg strap again (V2.a, 2). Fix: the straps' ends
from the bar heights (D_BAR, S_BAR), and the driver's rows moved up by 1.0 um (PMOS) and 0.5 um
(NMOS). Then DRC and LVS passed, and have since.

The kit traps of `signoff help drawn` did not bite: every finger is 2 um, no resistor or MIM is
drawn, the one ntap1 is 1 um tall (NBL.a), and the ports are labelled on metal in the top cell.

## Extracted capacitance against the schematic's estimates

The layout of f9f8781 (`make extracted` on the tree of commit f9f8781: 323 fingers as 7 devices), wiring
only (the junctions are in the devices' ad/as/pd/ps), against the estimates the schematic carried
as cap_cmim:

| net | extracted (fF) | estimate (fF) | of it |
|-----|----------------|---------------|-------|
| kb | 19.42 | 2 | 9.95 to vdd, 6.16 to vss, 2.60 to kg, 0.71 to kick |
| kg | 35.99 | 5 | 18.00 to vss, 10.33 to vdd, 3.81 to js, 2.60 to kb |
| js | 110.09 | 3 | 29.99 to outp, 29.99 to outn, 35.64 to vss, 10.66 to vdd, 3.81 to kg |
| outp | 44.37 | 2 | 29.99 to js, 9.13 to vdd, 4.59 to vss, 0.66 to kg |
| outn | 44.34 | 2 | 29.99 to js, 13.75 to vss, 0.60 to kg |
| kick | 6.24 | (3 in the benches) | 2.86 to vdd, 2.67 to vss, 0.71 to kb |

outp and outn differ by 0.03 fF (kg's coupling: the driver has no image); XJp's and XJn's merged
drains have the same junctions (0.38 um2 and 2.38 um a finger). The estimates counted only the wires
between devices. Most of what was extracted lies in the rows themselves: one row of the final style
(nmos, 2 um fingers, this script's bars and straps, source and substrate on one net) drawn alone and
extracted at 15 and 30 fingers (a throwaway script, not in the tree; `signoff extract` on a scratch
configuration) gave per finger 0.224 fF from gate to source and substrate, 0.292 fF from drain to
source and 0.036 fF from drain to gate: the strapped gate bar (poly over the field, its Metal1 and
Metal2 bars) and the kit PCell's full-height Metal1 contact columns beside each other. XK2's 48
fingers put about 11 fF of that on kb and about 14 fF on kg (its drain columns), XJt's 60 about
13 fF on kg; the pair's and the tail's 260 fingers put most of js's. kg's resistance is not in the
capacitance-only extraction, so none of the figures below include it.

## The kick's charge

kick.charge_pc (signoff/inj_pair.limits.toml: at least 1.42 pC), benches/kick_charge.sp and .py:

| netlist | typical | slow | fast | run |
|---------|---------|------|------|-----|
| extraction of f9f8781 | 2.638 | 1.197 | 3.916 | `signoff run signoff/inj_pair.toml -j 2` on f9f8781 |
| schematic of f9f8781, bare (no wire loads) | 2.832 | 1.515 | 4.073 | `signoff sim signoff/inj_pair.toml kick --corner C --schematic` on f9f8781 |
| schematic of 6ffa0f8, estimated wire loads | 2.81 | 1.48 | 4.06 | the limits file's figures |
| the same, this bench | 2.815 | 1.479 | 4.063 | ngspice -b on benches/kick_charge.sp with benches/corners/C.spice and 02ac65a's schematic (equal to 6ffa0f8's), outside signoff |

On f9f8781's extraction the row is missed at slow: 1.197 pC against 1.42 (typical and fast meet it). The
limits file allows the drawn wiring 4 % of slow's charge; it takes 21 % of the bare schematic's.

What costs it, at slow, on the extraction of f9f8781 (ngspice -b on benches/kick_charge.sp with
benches/corners/slow.spice around build/layout/inj_pair_merged.spice of f9f8781 with the named
capacitors removed, outside signoff; the whole netlist run so gives 1.19705, the sign-off figure):

| removed | charge (pC) |
|---------|-------------|
| nothing | 1.197 |
| every wiring capacitor (the extracted devices alone) | 1.537 |
| kb's | 1.409 |
| kg's | 1.412 |
| only kg to js and kg to kb (swinging against kg) | 1.295 |
| js's | 1.239 |
| kick's | 1.218 |
| outp's | 1.198 |
| every capacitor scaled to 0.5 / 0.4 / 0.3 | 1.394 / 1.426 / 1.457 |

kg's pulse at slow peaks at 1.066 V (of 1.14 V) and is 95.9 ps wide at half swing with the wiring,
against 1.160 V and 103.5 ps without it: the tail's current follows kg's peak. The row needs the
wiring at about 40 % of today's, below what the strapped rows of XK2 and XJt carry by themselves
(about 11 fF on kb and 27 fF on kg by the one-row extraction above). So no floorplan of these sizes
in this row style reaches the row; what remains is the schematic's (the driver's strength against
its own gate and drain load, or the tail), which this work did not change.

## The three layout changes tried (slow's charge on each extraction)

Each was extracted with `make extracted` and run with `signoff sim signoff/inj_pair.toml kick
--corner slow` on working trees between 02ac65a and f9f8781 (only the last, layout 3, is
committed: f9f8781's); sizes as the schematic's throughout.

| layout | kb | kg | js | outp / outn (fF) | slow (pC) |
|--------|----|----|----|------------------|-----------|
| first clean layout (straps left of the rows: kg, the tail's source, the pair's gate; js and outp right of them; S/D bars 0.7 um tall, the source bar under the drain bar) | 22.18 | 45.64 | 118.97 | 51.93 / 51.93 | 1.054 (typical 2.582, fast 3.881) |
| 1. only kg left of the rows, the tail left-aligned with the pair, so the tail's gate bars reach the kg strap in 0.7 um (the tail's source, js, outp and the pair's gate right of the rows) | 22.17 | 43.00 | 126.30 | 55.44 / 55.43 | 1.066 |
| 2. and the drain and source bars 0.4 um tall instead of 0.7 (0.6 um apart instead of 0.3, 0.5 um from the gate bar instead of 0.35) | 19.71 | 37.13 | 106.84 | 46.49 / 46.48 | 1.151 |
| 3. and the drain bar at the row's bottom, the source bar above it, so that the gate bar's neighbour is the source (vss, vdd) and not the drain (js, kg) whose swing opposes the gate's (kg to js 6.74 to 3.81 fF, kb to kg 4.41 to 2.60 fF) | 19.42 | 35.99 | 110.09 | 44.37 / 44.34 | 1.197 (typical 2.638, fast 3.916) |

Layout 3 is drawn (with XK1 grown in attempt 4 below). Not tried: the gate contacted through poly pads under each finger in place of
the poly bar, the Metal2 gate bar left out (Metal1 only over the poly), and other row lengths for
XK2; by the one-row figures above each would take a part of the 0.22 fF a finger, not the 60 % of
the wiring that the row needs.

## Attempt 4: the schematic change, XK1 16u / 32u (commit f79bad0)

What was left after attempt 3 was the schematic's: at slow the first inverter XK1 (10u / 20u, sized
for kb's estimated 2 fF) no longer switched XK2 (96u of gate and kb's 19.4 fF of wiring) within the
100 ps kick. A sizing scan, on scratch copies of the tree of 2a063e2 outside the project (the merged
extraction with finger counts changed and kb's and kg's wiring capacitances scaled by the gate
fingers they carry, the schematic changed alike; `signoff sim signoff/inj_pair.toml kick --corner C`
on each copy; an estimate, not a drawn cell), gave at slow:

| change (the rest as 2a063e2) | slow (pC) |
|------------------------------|-----------|
| none: XK1 10u / 20u | 1.197 |
| XK1 12u / 24u | 1.418 |
| XK1 14u / 28u | 1.519 |
| XK1 16u / 32u | 1.573 (typical 2.745, fast 3.989) |
| XK2 48u / 96u, XK1 10u / 20u | 0.420 (kb slower still) |
| XK1 16u / 32u, XK2 48u / 96u | 1.501 |
| XK1 16u / 32u, XK2 48u / 96u, XJt 150u | 1.665 |

So XK1 became 16u / 32u (NMOS / PMOS, ng 8 / 16) and XK2 and the tail stayed; the kick port's load
is 48u of gate (30u before). layout/inj_pair.py draws XK1p as one row of 16 fingers and XK1n as one
row of 8 (the cell 40.92 x 98.00 um); DRC and LVS passed on the first build.

Extracted (`make extracted` on the tree of f79bad0: 332 fingers as 7 devices), wiring only:

| net | f79bad0 (fF) | f9f8781 (fF) | of it, f79bad0 |
|-----|--------------|--------------|----------------|
| kb | 22.44 | 19.42 | 11.65 to vdd, 7.15 to vss, 2.60 to kg, 1.03 to kick |
| kg | 35.99 | 35.99 | 18.00 to vss, 10.33 to vdd, 3.81 to js, 2.60 to kb, 0.66 to outp, 0.60 to outn |
| js | 110.09 | 110.09 | 35.64 to vss, 29.99 to outp, 29.99 to outn, 10.66 to vdd, 3.81 to kg |
| outp | 44.37 | 44.37 | 29.99 to js, 9.13 to vdd, 4.59 to vss, 0.66 to kg |
| outn | 44.34 | 44.34 | 29.99 to js, 13.75 to vss, 0.60 to kg |
| kick | 8.81 | 6.24 | 4.15 to vdd, 3.63 to vss, 1.03 to kb |

outp less outn: 0.034 fF (as before). kb gained 3.0 fF from XK1's wider drain row (the scan had kept
kb's wiring, which it scaled by XK2's gate fingers only), kick 2.6 fF from XK1's gate row.

The kick's charge, kick.charge_pc (pC):

| netlist | typical | slow | fast | run |
|---------|---------|------|------|-----|
| extraction of f79bad0 | 2.742 | 1.566 | 3.986 | `signoff run signoff/inj_pair.toml -j 1` on f79bad0: SIGNOFF PASS (lock, pex, lvs, drc, spec 2 of 2, faults 1 of 1; lef, rebuilt, goals N/A), 16 s wall |
| schematic of f79bad0, bare (no wire loads) | 2.908 | 1.765 | 4.121 | `signoff sim signoff/inj_pair.toml kick --corner C --schematic` on f79bad0 |
| extraction of f9f8781 (XK1 10u / 20u) | 2.638 | 1.197 | 3.916 | as above on f9f8781 |

Slow's charge on the extraction is 1.566 pC against the row's 1.42 (0.007 under the scan's estimate,
kb's extra 3 fF). The wiring takes 11 % of the bare schematic's slow charge (21 % before), still
above the 4 % the limits file allows it in its reasoning; the row itself is met. At slow, kg's pulse
on this extraction (ngspice -b on a copy of benches/kick_charge.sp with benches/corners/slow.spice
around build/layout/inj_pair_merged.spice of f79bad0, kg and kb probed, outside signoff; its charge
1.566 pC, the sign-off figure) peaks at 1.163 V and is 104.8 ps wide at half swing, against 1.066 V
and 95.9 ps on f9f8781's extraction; kb falls to -0.026 V.

## pulse_gen's kick into XK1 16u / 32u (benches/blocks/pulse_gen.sp, schematic)

pulse_gen drives the kick port; its block bench loads kick with inj_pair's schematic
(circuits/inj_pair.sp, not the extraction) and 3 fF. The bench has no corner option (its first
.include is benches/corners/typical.spice): typical is `make bench-pulse_gen`, slow and fast are
copies of the bench with that .include swapped for benches/corners/C.spice, run as
`SPICE_USERINIT_DIR=build/spiceinit PDK=ihp-sg13g2 ngspice -b FILE` from the root of a copy of the
tree's circuits/ and benches/ (as pulse_gen's header runs them). Before: the tree of 2a063e2 (XK1
10u / 20u, no wire loads in the schematic); after: the tree of f79bad0 (XK1 16u / 32u). One whole
run a corner, about 4 min each. At the kick port (vdd/2 crossings after ref's rising edge at
vdd/2; edges 10-90 %) and at kg, inside inj_pair:

| figure | typical before / after | slow before / after | fast before / after |
|--------|------------------------|---------------------|---------------------|
| kick peak (V) | 1.162 / 1.124 | 1.098 / 1.053 | 1.221 / 1.188 |
| kick width at vdd/2 (ps) | 102.5 / 100.5 | 131.5 / 128.2 | 81.3 / 80.1 |
| kick delay ref to rise (ps) | 266.1 / 269.4 | 336.0 / 340.2 | 212.2 / 214.8 |
| kick centre after ref (ps) | 317.4 / 319.7 | 401.7 / 404.3 | 252.8 / 254.8 |
| kick after inj's centre (ps) | 20.1 / 22.4 | -6.4 / -3.8 | 26.4 / 28.4 |
| kick rise / fall (ps) | 39.4 / 52.1 -> 49.3 / 61.1 | 51.3 / 69.0 -> 65.0 / 82.3 | 31.5 / 43.1 -> 38.6 / 50.4 |
| kg peak (V) | 1.245 / 1.260 | 1.179 / 1.197 | 1.302 / 1.315 |
| kg width at vdd/2 (ps) | 109.0 / 107.8 | 135.4 / 135.8 | 86.4 / 86.2 |
| kg centre after ref (ps) | 385.1 / 379.2 | 493.1 / 485.7 | 304.3 / 299.8 |
| pulse_gen's supply (uA) | 309.3 / 312.7 | 284.4 / 287.1 | 339.7 / 343.6 |

Every kick whole or absent as asked at each corner, before and after (kick_skip_ok 1; the kicks'
peaks within 0.3 % of the first's). Every other figure of the bench (inj, injb, refd and its trim,
div_rstb, the input charges) is the same to 0.2 % or better. The heavier port (48u of gate, 30u
before) slows the kick's edges by 7 to 14 ps and lowers its peak by 33 to 45 mV; XK1's strength
more than makes up for it at kg, which comes 4.4 to 7.3 ps earlier with its width and peak about
unchanged. So the kick's tail gate now lands about 6 ps (typical) earlier after the switch's gate
than pulse_gen's header sizes it for (its Xker and Xkec place kg P after injb); the kick's zero against the switch's zero b was not rerun (the model bench's kick
scan). pulse_gen was not resized.

circuits/pulse_gen.sp's header quotes, from its run on 16f824d (XK1 10u / 20u with the estimated
wire loads), kick peak 1.16 / 1.10 / 1.22 V, width 102.5 / 131.5 / 81.3 ps, centre 317.4 / 401.7 /
252.8 ps, edges 39.4/52.1, 51.2/69.0, 31.5/43.1 ps, kg 108.7 / 134.8 / 86.3 ps wide with centres
385.8 / 494.1 / 304.7 ps and supply 309 / 284 / 339 uA. All of these moved as in the table above
(the before column differs from the header by up to 1.0 ps on kg, the wire loads removed in
f9f8781); the header now says so and gives the f79bad0 figures beside them. Its sizing sentence,
that the NOR2 drives the kick port with whole kicks at slow (40u / 10u peaked at 1.02 V there),
still holds at 48u of gate: 1.053 V at slow.

## Attempt 5: the tail 144u, for relock's margin at slow (commit 240fe52)

With the cell of f79bad0 extracted in every bench (signoff/onilck.toml's [[cell]] for inj_pair), the
model bench's relock row came to its limit: `signoff sim signoff/onilck.toml model --corner C` on the
tree of c27b628 (f79bad0's cell merged) read relock 24 / 24 / 22 cycles at typical / slow / fast
(the grid of held codes 23 / 24 / 22, the logic around the model 24 / 24 / 22), against 23 / 23 / 22
in the sign-off run of f148c19 (the schematic with estimated wire loads). At slow the extraction's
kick is weaker in the tank than the bare schematic's: its slope at its zero 0.298 against 0.340 and
its delaying peak -55.6 against -63.1 ps (`make pair-views CORNER=slow PAIR_VIEWS_FLAGS="--processes
1"` on c27b628), about as the charge (1.566 against 1.765 pC).

Two stronger kicks were drawn, extracted and run through the same model bench at slow, each on the
tree of c27b628 with the change (the sizes in circuits/inj_pair.sp and layout/inj_pair.py's SIZES;
zero DRC errors and an LVS match on both):

| change | kick.charge_pc, typical / slow / fast (pC) | relock at slow (the row; grid, logic) |
|--------|---------------------------------------------|----------------------------------------|
| none (f79bad0's cell, XJt 120u) | 2.742 / 1.566 / 3.986 | 24 (24, 24) |
| XJt 144u (ng 72, 2 rows of 18 each side) | 3.042 / 1.678 / 4.470 | 23 (22, 23) |
| XK1 20u / 40u, XK2 40u / 80u (2 rows of 20), XJt 144u | 3.146 / 1.818 / 4.547 | 24 (22, 24) |

The second kept the grid's worst at 22 but the logic's whole sequence at the grid's worst phase
took 24: a stronger driver moves kg earlier again, and with it the kick's zero. So the tail grew
to 144u and the driver stayed (commit 240fe52). On that tree the model bench read relock 24 / 23 /
22 at typical / slow / fast (grid 23 / 22 / 22, logic 24 / 23 / 22): slow's margin of one cycle is
back; typical stays at its limit, where every one of the 33 phases of the logic's run takes 23 or
24 cycles (median 23): the kick's 17 returning pulses and then the switch's pull from the kick's
zero, 34.6 ps from the switch's, to within 3 ps, about 6 cycles at the switch's slope 0.32. Its
other rows on that tree: cold start 11.86 / 11.72 / 14.44 us, track_bw 7.45 / 7.31 / 8.27 MHz,
drift_bw 69.0 / 74.3 / 59.9 kHz, jitter 0.423 / 0.330 / 0.590 ps. The kick's zero at typical is the
lever left for typical's margin (pulse_gen's kick path, not retrimmed).

The pull on both views at the extraction's pull point (`make pair-views CORNER=C PAIR_VIEWS_FLAGS=
"--processes 1"` on the tree of c27b628 with 240fe52's change; inj_pair's schematic bare against its
extraction, bank_inj extracted, the other cells schematic):

| figure | typical | slow | fast |
|--------|---------|------|------|
| codes (bank, DAC) | 31, 90 | 26, 81 | 35, 85 |
| free-running frequency, schematic / extracted (GHz) | 2.008143 / 1.997835 | 2.010909 / 2.000419 | 2.006858 / 1.996354 |
| the kick's zero less the switch's chosen zero (ps) | -31.03 / -34.62 | +2.96 / -0.37 | -21.39 / -24.34 |
| the kick's slope at its zero | 0.501 / 0.460 | 0.369 / 0.324 | 0.477 / 0.445 |
| the switch's slope at its chosen zero | 0.321 / 0.318 | 0.306 / 0.308 | 0.341 / 0.349 |
| the kick's peak pulls (ps) | +53.68 -74.79 / +54.36 -66.73 | +50.82 -68.08 / +50.09 -59.52 | +42.70 -85.18 / +44.48 -80.37 |
| the switch's peak pulls (ps) | +9.18 -28.87 / +9.32 -28.72 | +13.87 -18.37 / +14.65 -18.22 | +10.04 -34.50 / +10.09 -34.14 |
| the kick's width at its port (ps) | 100.73 / 101.27 | 128.65 / 129.18 | 80.18 / 80.67 |

Each view 300 to 320 s of one core. The extraction lowers the free-running frequency at the same
codes by 0.51 to 0.53 % (each tank node carries about 42 fF more wiring than the bare schematic),
moves the kick's zero about 3 to 3.6 ps earlier, and weakens its delaying lobe by 5 to 9 ps; the
switch's pull is the same within 0.8 ps.

## The loop's benches

signoff/onilck.toml gives inj_pair its layout and extracted keys, so its model, loop, tuning and
buffer benches now simulate this extraction: the kick at slow is about 0.89 of the bare schematic's
(1.566 against 1.765 pC; 1.06 of the 1.48 pC at 120u of tail that took slow's relock to 23 cycles in
the model), and each tank node carries about 42 fF more than the estimates' 2 fF (most of it js's
coupling). Attempt 5 above gives the model bench's figures on the cells of f79bad0 and 240fe52; the sign-off
run gives every bench's. No deck or script of onilck/ or of the signoff
benches probes inj_pair's devices by their schematic names; benches/blocks/kick_pull.sp does
(@n.xosc.xkick.xjp..., xjt...) but includes circuits/inj_pair.sp itself and is no signoff bench, and
the benches in benches/blocks/ now simulate the schematic without its former wire loads.

## pulse_gen's bench on the drawn sizes (the tree of dc525f9)

The same three runs (benches/blocks/pulse_gen.sp, its corner .include swapped; inj_pair's schematic
with XK1 16u / 32u and the tail 144u, no wire loads) on the tree of dc525f9: kick peak 1.123 / 1.053
/ 1.187 V, width 100.6 / 128.3 / 80.1 ps, centre 319.7 / 404.4 / 254.9 ps after ref, edges 49.3/61.1,
65.0/82.5, 38.7/50.5 ps; kg peak 1.254 / 1.190 / 1.310 V, 108.5 / 136.7 / 86.7 ps wide, its centre
380.9 / 487.9 / 301.2 ps after ref; supply 312.7 / 287.1 / 343.6 uA; every kick whole or absent
(kick_skip_ok 1). The tail's 24u more of gate moved kg 1.5 to 2.2 ps later than on f79bad0 and
widened it by 0.5 to 0.9 ps; the kick at the port is the same within 0.4 ps. circuits/pulse_gen.sp's
header gives these figures.
