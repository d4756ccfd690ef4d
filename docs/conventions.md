# How onilck's circuits, benches and scripts are written

## Circuits (circuits/)
- One subcircuit a file, `circuits/NAME.sp`, holding `.subckt NAME <ports as in the port table> ... .ends`.
  The file holds no `.include`, `.lib`, `.param vdd`, `.temp` or sources: it is a cell, nothing else.
- Devices are the kit's only: `sg13_lv_nmos`, `sg13_lv_pmos` (X instances, w/l/ng in metres or with
  u suffix), `cap_cmim` (w, l), `rppd` (w, l, b; third node to vss), a small `cap_cmim` (an estimated wire load) and `Rparasitic` (r = estimated wire resistance). No B, E, F, G, H source, no switch, no XSPICE
  model, no bare R or C, in any cell but `coil` (whose ideal L, R and C are the coil's pi model).
- Junction areas: the kit's MOS subcircuits compute as/ad/ps/pd from w and ng when they are left at 0;
  leave them so, and say in the header that the kit's formula gives them. Every internal net that will
  run more than a few microns carries an estimated wire load as a `cap_cmim` to vss, sized so its area and perimeter terms
  give the estimate (signoff reads the kit's devices, not the extraction model cparasitic), with the estimate
  (length and fF/um) in a comment. A drawn cell (bank_inj, layout/bank_inj.py) carries none: its
  schematic is what LVS compares with the layout, the netlist extracted from the layout carries the
  wiring, and signoff/onilck.toml gives that netlist to every bench in the cell's place.
- The header comment of each file gives: the topology, the ports, the reason for each size, the
  junction and wire estimates, and what its block bench measured (bench name, corner, figure).
- Levels above the cells: `circuits/osc.sp` (the tank) and `circuits/onilck.sp` (every analog block).
  They instantiate cells and hold no cell definitions and no includes.

## Ports (SPICE order)
| cell | ports |
|---|---|
| coil | outp outn ct vss |
| osc_core | outp outn vbn vss |
| bank_inj | outp outn bank5 bank4 bank3 bank2 bank1 bank0 inj vdd vss |
| varactor | outp outn vtune vss |
| dac_r2r | d6 d5 d4 d3 d2 d1 d0 vtune vdd vss |
| pulse_gen | ref inj_en div_rst z4 z3 z2 z1 z0 inj refd div_rstb vdd vss |
| div2_tspc | clk pol rstb q qb vdd vss |
| div8 | clk rstb div vdd vss |
| bbpd | clk d bb bbb vdd vss |
| bias_beta | vbn vbp vdd vss |
| buf_cml2cmos | inp inn out vdd vss |

Ports beyond the plan: `pulse_gen`'s `refd`, the reference delayed through a replica of the
injection-to-divider path (trimmed by the code `z4..z0`), which clocks the detector so that in lock
its decision threshold sits at zero injection phase offset; `pulse_gen`'s `div_rst` (the logic's
divider reset request) and `div_rstb` (the request retimed to the reference, active low), which
`div2_tspc` and `div8` take as `rstb` (docs/timing.md); `div2_tspc`'s `pol`, the polarity select
from the logic (a port of the level `onilck` too): pol = 0 counts clk's rising edges, pol = 1 its
falling edges, half a tank period away (the sense the switch injection wants: with pol = 0 the
detector's zero and the divider's release sit where the timing sets them).

## Corners and running ngspice outside signoff
- `benches/corners/{typical,slow,fast}.spice` hold the kit's model sections, `.temp` and `.param vdd`
  of each corner of the specification's limits, found through ngspice's sourcepath.
- `tools/spiceinit.sh` writes `build/spiceinit/.spiceinit` (the kit's OSDI models, the model folder and
  the project root on the sourcepath, one thread). Every run from the command line or by make uses
  `SPICE_USERINIT_DIR=build/spiceinit PDK=ihp-sg13g2 ngspice -b DECK` from the project root.
- A block bench, `benches/blocks/NAME.sp`, `.include`s `benches/corners/typical.spice` and the cells it
  needs by path from the root, drives its block through a real source impedance (a kit resistor or the
  previous stage's transistors) with real edges, loads it with its next stage, and prints its figures
  as `name = value` lines. `set num_threads=1`, trap, at most 2.5 ps steps at 2 GHz (200 a cycle) in a block bench; the
  model's pull runs and the loop deck run at 5 ps (100 a cycle), the same step in both, so that trap's
  phase error is alike in the model's parameters and in the loop compared with it.
- A command bench (run by signoff) writes its own decks into `$SIGNOFF_DIR`, `.include`s
  `$SIGNOFF_HEADER` (models, temperature, vdd) and `$SIGNOFF_NETLIST` (the cells) in place of the corner
  file and the cell files, prints only its figures on stdout as `name = value`, sends ngspice's output
  to files, and exits non-zero when any simulation fails. The same script runs outside signoff with
  `--corner typical`, when it writes `build/run/...` and includes the corner file and the cells itself
  (circuits/CELL.sp: bank_inj's schematic, without wiring, not its extraction).
- Benches share no results and write no cache: each bench run measures everything it uses, in its own
  run folder, and every deck is a new ngspice run there. The loop bench is the model bench's
  script continued, so it measures the model's parameters and runs the model's calibration itself
  before its transistor deck.

## Scripts and measurements
- Python 3.11, numpy only (matplotlib for plots), under `onilck/`. Measurements live in
  `onilck/meas.py`, with tests in `tests/`.
- Fixed seeds, limits by count, never by seconds. One ngspice run a thread.
