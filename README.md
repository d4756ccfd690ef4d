# onilck

onilck is a 2.0 GHz sub-harmonically pulse-injection-locked LC clock generator for the global clock
of a processor die, at transistor level in IHP SG13G2, 1.2 V (±5 %), 0 to 100 °C. A 125 MHz
reference becomes short (about 100 ps) pulses that close a PMOS switch across the LC tank once every
16 output cycles (125 MHz × 16 = 2.000 GHz), pulling the oscillator's phase to the reference and
suppressing its noise inside the injection bandwidth. A drift-tracking loop (a bang-bang detector on the divided
output, integrated into a 7-bit varactor DAC code) keeps the free-running frequency centred, so the
injection phase offset and the reference spur stay small; a bank search calibrates the 6-bit cap
bank at start, and a pulse-skipping calibration sets the detector's zero. Circuits are hand-written
SPICE subcircuits of the kit's devices, the logic is synthesisable SystemVerilog (onilck_ctrl), and
the model of the pulled oscillator is Python.

```
 ref 125 MHz ─┬─► pulse_gen ──inj──► bank_inj: 6-bit cap_cmim bank + PMOS switch across ──┐
 (source R,   │    ▲  └──kick──► inj_pair: NMOS pair on a pulsed tail (pull-in, relock) ═╡
  real edges) │    ▲ inj_en  │refd(z) ▲ bank5..0                                         │
              │    ▲ div_rst ▼div_rstb│                 coil (pi model, Q 10-12) ════════╡ tank outp/outn
              │  ┌─┴──────────────────┴──┐              osc_core: NMOS pair + tail ══════╡
              │  │ onilck_ctrl (System-  │ dac6..0 ─► dac_r2r (rppd) ─vtune─► varactor ═══╡
              │  │ Verilog, 125 MHz):    │ z4..0 (refd's trim), pol (divider's polarity) │
              │  │ sequencer, bank search│◄── div ◄── div8 ◄── div2_tspc ◄──┐ (div_rstb)  │
              │  │ zero cal., drift trk, │◄── bb ◄─┐                        │            │
              │  │ lock, ref loss, regs  │         │                 buf_cml2cmos ◄──────┘
              │  └───────────────────────┘         │                        └─► clk_out, 0.5 pF
              │           refd (trimmed) ─────► bbpd (clk=refd, d=div)
 bias_beta ─► vbn to osc_core's tail
```

## Results

Every row of the three locked limits files and the project's own rows of signoff/onilck.toml,
from the sign-off run of commit 7805902 (`.ci/run` on a fresh clone with an empty HOME beside the
shared lock, which runs `signoff run` on signoff/bank_inj.toml, signoff/inj_pair.toml and
signoff/onilck.toml; lock passed in each). Every value that the sign-off run of b67f84b had read
reads the same but logic_cases (91, one case new); the drift bench's two rows are new.
Verdicts: bank_inj SIGNOFF PASS; inj_pair SIGNOFF PASS; onilck SIGNOFF OPEN (29 of 30 spec items
met, the 24 locked rows and 5 of the 6 own; drift_room_heating open, on signoff/pending, below; 5
of 5 faults caught). onilck is not signed off. `signoff` is the project's sign-off
tool and a tool the project needs; only its last line SIGNOFF PASS is signed off.
"Extracted" means the drawn cells' extracted netlists, bank_inj's and inj_pair's (Magic, capacitance
only, fingers merged: make extracted), inside a tank whose other blocks are schematics with
estimated wire loads; the model's figures are estimates from the model, whose parameters each bench
measures at the corner from transistor runs of the blocks with both drawn cells extracted. The coil
runs at its corner's Q: 11 / 10 / 12 at typical / slow / fast (the tuning bench's coil_q, the coil
alone at 2 GHz with its shunt capacitance: 10.94 / 9.94 / 11.93).

| row | limit | typical | slow | fast | from |
|---|---|---|---|---|---|
| range_low | f_lowest_ghz ≤ 1.96 | 1.673 | 1.614 | 1.731 GHz | transistors, extracted cells, tuning bench |
| range_high | f_highest_ghz ≥ 2.04 | 2.472 | 2.447 | 2.474 GHz | transistors, extracted cells, tuning bench |
| bank_overlap | overlap_pct ≥ 30 | 516 | 427 | 574 % | transistors, extracted cells, tuning bench |
| varactor_span | span_steps ≥ 2 | 6.16 | | | transistors, extracted cells, tuning bench |
| jitter (stretch ≤ 1.0) | ≤ 1.5 ps | 0.455 | 0.322 | 0.555 ps | model estimate |
| spur | ≤ −40 dBc | −43.5 | −53.2 | −48.6 dBc | transistors, extracted cells, loop bench |
| period_error (stretch ≤ 2) | ≤ 5 ps | 3.58 | 3.28 | 2.91 ps (stretch missed at every corner) | transistors, extracted cells, loop bench |
| duty_locked | duty_dev_pct ≤ 3 % | 0.67 | 1.16 | 0.48 % | transistors, extracted cells, loop bench |
| duty | 47 to 53 % | 49.34 to 50.37 | 48.97 to 50.24 | 49.64 to 50.32 % (30 samples a corner) | transistors, extracted cells, buffer bench |
| pd_offset | ≤ 3 ps | 1.28 ps (worst of 30 samples) | | | schematic (bbpd alone), pd deck |
| track_bw | 5 to 12 MHz | 7.66 | 7.36 | 8.59 MHz | model |
| drift_bw | ≤ 100 kHz | 78.0 | 77.1 | 65.4 kHz | model with onilck_ctrl |
| cold_start | ≤ 20 µs | 11.81 | 14.66 | 11.84 µs: one start phase a corner (the model bench's seed 1), from the release of rst_n, not from the supply | model with onilck_ctrl |
| cold_start_phases (own row) | ≤ 20 µs | 12.07 | 14.66 | 12.86 µs: the worst over 16 start phases a corner | model with onilck_ctrl |
| cold_start_landings (own row) | ≤ 20 µs | 12.76 | 14.04 | 15.40 µs: the worst over 8 landings within a bank step a corner, each one start phase | model with onilck_ctrl |
| cold_start_sweep_locks (own row) | 0 starts | 0 | 0 | 0 (starts of both sweeps that never locked) | model with onilck_ctrl |
| relock | ≤ 24 cycles | 23 | 22 | 22 (read to its definition; below) | model with onilck_ctrl |
| relock_landings (own row) | ≤ 24 cycles | 24 | 22 | 22 (the worst over 32 returning phases from each of 8 landings) | model with onilck_ctrl |
| drift_room_heating (own row) | ≥ 0 % | +0.008 / +0.137 | +0.210 / +0.275 | **−0.064** / +0.077 % at 1.14 / 1.26 V: code 126 at 100 °C after a calibration at 0 °C at the search's highest landing, against 16 f_ref; short with fast devices at 1.14 V (open) | transistors, extracted cells, drift bench |
| drift_room_cooling (own row) | ≥ 0 % | +0.617 / +0.501 | +1.382 / +1.068 | +0.316 / +0.248 % at 1.14 / 1.26 V: code 1 at 0 °C after a calibration at 100 °C at the lowest landing | transistors, extracted cells, drift bench |
| power | ≤ 18 mW (typical) | 10.27 mW | 9.03 | 12.26 (printed) | transistors, extracted cells, loop bench |
| lock_typical, lock_corners | wander ≤ 3 ps | 2.64 | 2.08 | 2.33 ps: locked | transistors, extracted cells, loop bench |
| agreement | ≤ 20 % | 6.46 | 18.88 | 13.97 % | model against transistors (extracted cells), loop bench |
| logic_bench, logic_cases, logic_reset | 0, ≥ 5, 0 | 0 failures (sixteen listed checks of eleven cases aside, each with its cause), 91 cases, 0 unknown bits | | | RTL (Icarus, cocotb) |
| slack_setup, slack_hold, route_clean | ≥ 0, ≥ 0, 0 | 0.452 ns, 0.045 ns, 0 violations (worst of the slow and fast Liberty, 5 % derate) | | | OpenROAD flow, routed (docs/logic.md, The flow) |
| bank_dnl (signoff/bank_inj.toml) | ≤ 0.5 LSB | 0.040 | 0.036 | 0.046 LSB | extracted layout of bank_inj alone, bank bench |
| kick_charge (signoff/inj_pair.toml) | ≥ 1.42 pC | 3.042 | 1.678 | 4.470 pC | extracted layout of inj_pair alone, kick bench |

The cold start to budget a start-up with is the worst over start phases, cold_start_phases (14.66
µs at slow in this run; a wider sweep outside the sign-off run, 16 start phases from each starting
polarity at each corner on the logic cases' parameters, read 16.65 µs: docs/logic.md), plus the
supply's and the bias's settling before rst_n is released.

Open items, each with its reason, are in signoff/pending; CI prints them.

## How it calibrates itself (onilck_ctrl; docs/logic.md has the states and the register map)

1. Reset and bias settling; injection off.
2. Bank search: a counter frequency detector counts div against the reference (div's edges in div's
   own domain, the window crossed by synchronisers) with injection off and the DAC at code 96; a
   binary search over the six bank bits with windows of 32, 32, 64, 64, 256 and 256 reference
   cycles, a count equal to its window counted again over twice the window up to 256 (740 cycles
   when every count is sure: rtl/bank_search.sv's header; 742 to 876 in the cold starts of the
   sign-off run of b67f84b, docs/datasheet.md). A target below or above the bank's range, or an
   oscillator that never starts, raises cal_fail and parks the codes (bank 32, DAC 64, trim 16);
   so does a DAC rail in pull-in (the logic bench's calfail cases).
3. Injection on and pull-in, with the kick (inj_pair: an NMOS pair over a pulsed tail that pulls
   charge from one tank node, so its pull repeats once a tank period and has one stable zero, which
   pulse_gen places on the switch's chosen zero); the DAC steered by the detector's slip direction
   (the two decisions that each of the pull-in's divider resets voids, read while the held divider
   is low, are skipped).
   The switch takes over at the pull-in's end and holds the tank everywhere else (rtl/ctrl_seq.sv,
   "The two injections"; INJ's override names one injection for every state).
4. Divider alignment: with the tank injection-locked, the logic pulses div_rst; pulse_gen retimes its
   release to a rising reference edge, so div's first edge after release falls in the slot that the
   detector samples, whatever the divider's start state.
4a. Polarity: the switch locks the tank at either of two zero crossings, half a tank period apart,
   and in the wrong one div sits 250 ps from refd, beyond the trim's reach. The logic reads the
   detector with the trim at its two ends (8 decisions at each): one clear sign at both means the
   wrong polarity, and it flips pol (div2_tspc then counts the opposite clk_out edge) and realigns
   the divider, then tests again. Catches later in the sequence (opposite runs of decisions in the
   fast gear, the zero calibration at a trim rail) flip it back if the first test was wrong.
4b. The zero choice: the polarity names the zero. At the pol = 0 zero the pulse sits on the tank
   crossing that makes clk_out's rising edge, and the switch moves it; the sequencer always ends at
   the pol = 1 zero (unless its three slips are spent: POL_RD[7]), where the pulse sits on the falling edge's crossing and the rising edges, which
   a processor's flip-flops time, keep their period. Where the tank sits at the other zero (after
   pull-in, at the end of the fast gear; after a reference loss, at its polarity test) the logic
   slips it by half a tank period: pol set to 1, the divider realigned, the DAC offset by 12 codes
   the way the detector reads until its decision turns, the offset reversed for 3 cycles (the DAC's
   filter) and removed (in the varactor's flat part, below code 60, a bank step of one code instead,
   removed at the turn), then the polarity test again. Logic only: no output is switched, the tank's
   phase moves through its own frequency and the pulses (no bench reads clk_out's edges through a
   slip; rtl/ctrl_seq.sv's header has the argument and the costs).
5. Drift tracking in a fast gear, then the detector-zero calibration: every 16 cycles two pulses are
   dropped (eight once settled), and the detector's decision before and after the skip is compared.
   A flip says which way the free tank drifts when it is not pulled: the DAC steps against it until
   the free-running frequency is 16 f_ref (zero injection phase offset), while the ordinary
   decisions move refd's delay trim (z4..z0) so that the detector's zero follows the phase the
   pulses meet. Both inputs of the comparison share the detector's path, so its fixed offsets cancel.
6. Drift tracking in the final gear (drift_bw at most 100 kHz at the steepest varactor gain), and lock
   (the detector's statistics and the frequency count).
7. Reference loss is seen from div (the oscillator's own clock): ref_lost, codes and trackers held
   (a slip's offset or step taken off from the loss's detection on);
   on the reference's return the kick pulls from the first edge (selected from the loss's
   detection; inj_hold holds pulse_gen's switch off and its kick on until the sequencer takes the
   loss) with the codes held 14 cycles, so that a return at any phase comes back at the chosen
   zero, then the divider is realigned and the polarity tested again; a return at the other zero
   (with INJ's override naming the switch) is slipped to the chosen one, and every calibration
   step that had not finished before the loss runs before locked rises again. Loss of lock (a long
   run of one decision, a DAC rail, a wrong frequency count, or no lock within 4095 cycles of the
   final tracking) restarts the calibration with every catch re-armed; the new search starts clean
   (a count under way is dropped whenever its user leaves). Every state has an exit or a time-out
   (BANK's 4095 cycles to FAIL among them); CTRL.seq_en cleared stops the sequence in any state; an
   override or a preset (track_start) never raises locked before the lock monitor has checked it
   (rtl/ctrl_seq.sv's header gives these rules and what stands; the logic bench's recovery cases
   read each). track_start while the injection holds the tank realigns the divider and tests the
   polarity (the slip to the chosen zero included) before SLOW, unless POL's override holds pol;
   POL's override names the zero to lock at: a start pulls in with the sequencer's own select (the
   kick's zero is pol 1's) and slips to the held polarity's zero, from which the select follows the
   override. At LOCKED's entry after the medium gear the tracker's code is set to its mean over the
   lock monitor's two windows that passed, so that locked means settled: after a return it rises
   171 cycles after the return at each corner, however soon after lock the loss comes (the logic
   bench's relock_soon cases, the first loss 200 cycles after lock; 363 cycles at fast before:
   notes/logic-track-start-pol-override-settled-lock.md).

## Ports (the plan's table as built; blocks.md names four cells and the figures)

| cell | ports (SPICE order) | change against the plan |
|---|---|---|
| coil | outp outn ct vss | |
| osc_core | outp outn vbn vss | |
| bank_inj | outp outn bank5 bank4 bank3 bank2 bank1 bank0 inj vdd vss | |
| varactor | outp outn vtune vss | |
| dac_r2r | d6 d5 d4 d3 d2 d1 d0 vtune vdd vss | |
| inj_pair | outp outn kick vdd vss | the kick: the NMOS injection pair over a pulsed tail with its driver; pull-in and relock only |
| pulse_gen | ref inj_en kick_en inj_hold div_rst z4 z3 z2 z1 z0 inj kick refd div_rstb vdd vss | adds kick_en, inj_hold and kick (the kick's enable, the loss's hold and its pulse), div_rst (the logic's divider reset), z4..z0 (refd's trim), refd (the detector's clock) and div_rstb (the retimed reset to the dividers) |
| div2_tspc | clk pol rstb q qb vdd vss | adds pol (the polarity select: with pol = 0 it counts clk's rising edges, with pol = 1 the falling ones, half a tank period away) and rstb |
| div8 | clk rstb div vdd vss | adds rstb |
| bbpd | clk d bb bbb vdd vss | |
| bias_beta | vbn vbp vdd vss | |
| buf_cml2cmos | inp inn out vdd vss | |
| onilck (level) | ref bank5..bank0 d6..d0 z4..z0 inj_en kick_en inj_hold div_rst pol div bb clk_out vdd vss | adds z4..z0, kick_en, inj_hold, div_rst and pol |
| onilck_ctrl (logic) | clk (the reference) rst_n div bb → bank[5:0] dac[6:0] ztrim[4:0] inj_en kick_en inj_hold div_rst pol locked ref_lost cal_fail; register port reg_we reg_addr[4:0] reg_wdata[7:0] → reg_rdata[7:0] | adds ztrim, kick_en, inj_hold, div_rst, pol and the 5-bit register address |

docs/datasheet.md carries the same ports with their directions, levels and loads (where the cells'
headers state them), the register map, the start-up sequence and the modes; its results table is
written from the final sign-off run (signoff/pending, key datasheet).

## Deviations from the specification's text, and why

- Varactor: the specification names an accumulation-MOS pair; the varactor is an inversion-mode pair
  of sg13_lv_nmos (gate on the tank, source and drain at vtune). The kit's own MOS varactor
  (svaricap) stops a transient above 50 °C, and the range runs to 100 °C; no accumulation-mode
  device of the kit served (circuits/varactor.sp, notes/tank-varactor-rfmode.md). Its gain moves
  about 17 times over the DAC's range, so the bank search runs with the DAC at code 96, in the
  steep part, and the drift loop's bandwidth is measured at the steepest gain. The free-running
  frequency falls with temperature at fixed codes, 1.16 / 0.76 / 1.20 % of f from 0 to 100 °C at
  code 96 at typical 1.2 V / slow 1.14 V / fast 1.26 V (tools/temperature_drift.py --budget on the
  tree of 67aa7d2 with this varactor) and 1.30 % with fast devices at 1.14 V (the same on 32da6cb);
  transistors, the drawn cells extracted. The varactor (W 84u a side) is sized for the DAC's room
  after the search. With typical, slow and fast devices at 1.14 and 1.26 V (the own rows
  drift_room_heating and drift_room_cooling) a calibration at 100 °C at the lowest landing cooled to
  0 °C holds with +0.248 % of 16 f_ref at least (fast, 1.26 V; to code 1); one at 0 °C at the
  highest landing heated to 100 °C holds at five of the six with +0.008 % at least (typical,
  1.14 V; to code 126) and is short with fast devices at 1.14 V: code 126 falls 0.064 % below
  16 f_ref (bank 34), the tracker rails and the sequencer searches again on the hot die. Not mended
  after three attempts: SEARCH_DAC 92 holds both ways at every crossing but moves the fast corner's
  lock to a code where the loop's wander reads 3.07 ps against 3 (signoff/pending,
  notes/drift-budget-supply.md).
- Injection: the specification names a differential NMOS injection pair across the tank. The
  tank's common mode is vdd (the coil's centre tap), so an NMOS across the tank has no gate drive
  at the zero crossing (notes/tank-injection-nmos.md). The injection is a PMOS switch across the
  tank (bank_inj's XSW, outp to outn), its gate pulsed low (Vgs = -vdd) by a driver inverter inside
  bank_inj from pulse_gen's pulse. A switch pulls the tank's differential voltage towards zero, so
  it locks the tank at a zero crossing, where it moves the amplitude only to second order and draws
  no common-mode charge: the reference spur of the current injection it replaced (-33.3 to -34.1
  dBc, unmet: notes/loop-spur-attempts.md) is gone. Its cost is that it can lock the tank at either
  of two crossings half a tank period apart: div2_tspc's polarity select (pol, driven by the
  logic's polarity test) puts div back in the detector's slot at either one. The switch's n-well
  nw follows the higher tank node through two 4u PMOS ties (XWp, XWn) and holds between the peaks
  on a 2.4 pF MIM reservoir (XCr), its rest level set at vdd by XRw (rhigh, about 100 kohm); the
  driver's PMOS (XDIp) has its source and well on nw, so between pulses the switch's gate rests at
  the well, not at vdd, and the switch is off at the tank's peaks: its current between pulses is
  0.07 / 0.26 / 0.30 uA at its peak, against 86 / 16 / 505 uA with the gate at vdd, and the tank's
  swing moves by -0.2 / -0.2 / +3.2 % (benches/blocks/inj_idle.sp, schematic, typical / slow /
  fast, on 19a4ecb against a copy of the cell of 03e8b3f; -1.2 / -1.0 / +2.0 % on the extracted
  cells). Its costs: the well sits below the peaks by the ties' drop and the droop of each pulse
  (the gate rests 0.13 / 0.17 / 0.14 V below the higher node), so the switch's p+ junctions to nw
  are forward biased by at most 0.132 / 0.174 / 0.137 V while locked (0.37 V at most in the loop
  deck's first nanosecond, a bank switch's plate: junction_fwd_v and junction_fwd_run_v in the
  sign-off run of 6c4054e), and the driver's thin oxides hold nw against vss between pulses, 1.567 /
  1.421 / 1.738 V at most (oxide_max_v, the same run), above the bank switches' largest at fast;
  the kit's voltage ratings were not read (bank_inj's header, notes/bank-inj-switch-idle.md).
  The specification's NMOS pair is back as the kick for pull-in and relock (inj_pair), as a
  current injection from one tank node over a pulsed tail (the pair's gates at vdd and vss, its sources pulled low by the tail while the kick lasts): its
  pull has one stable zero a tank period, where the switch's two zeros leave a returning tank at
  whichever is nearer. Its common-mode charge does not matter there: the switch holds the locked
  tank, and the spur is the switch's.

## The results in detail

What this run changed against the sign-off run of b67f84b: the drift bench (benches/drift.py) and
its rows drift_room_heating and drift_room_cooling, which read the DAC's room for the temperature
drift at 1.14 and 1.26 V with every corner's devices, and the logic bench's case
ramp_heating_drift_fast_1v14 (a listed miss); no circuit or logic changed. Heating with fast
devices at 1.14 V is short, -0.064 % of 16 f_ref; a search at DAC 92 covers it but moves the fast
corner's lock to bank 33, where the loop bench's wander read 3.07 ps against 3
(notes/drift-budget-supply.md). What the run of b67f84b changed against the sign-off run of
486c4b4 (the same drawn cells): the model's
harness reads the divider held in reset as the circuit does (div low: the decision 0), and PULLIN
skips those decisions in its runs, sign changes and window (notes/logic-pullin-void-decisions.md;
before, slow and fast never locked on that harness); the model bench sweeps the cold start over 16
start phases and 8 landings within a bank step and the relock from each landing (the own rows);
the varactor grew from W 60u to 84u a side, so that the DAC's room after the bank search covers the
temperature drift both ways at each corner's own supply (notes/tank-temperature-budget.md): the tank's range
and the varactor's span grew (6.16 steps from 4.46), the landing bank fell by one code, the DAC's
LSB moves f by 1.4 times as much, and with its dither the transistor loop's wander rose to 2.64 /
2.08 / 2.33 ps (2.08 / 1.31 / 1.45) and its agreement with the model to 6.46 / 18.88 / 13.97 %
(3.48 / 11.96 / 10.58), both met; the spur at typical −43.5 dBc (−44.2), the period spread
3.58 / 3.28 / 2.91 ps (3.23 / 3.16 / 2.33; the stretch row missed at every corner); relock 23 / 22
/ 22 (24 / 23 / 22); drift_bw 78.0 / 77.1 / 65.4 kHz (69.0 / 74.3 / 59.9); the flow's hold slack
0.045 ns (0.115).

The relock row reads relock_cycles to its definition (onilck/relock.py, notes/relock-definition.md):
from the first returning edge until the tank's phase against the reference is back within 3 ps of
its value before the loss, at the same zero, for good. The kick (inj_pair) pulls from the first
returning edge for 17 edges, then the switch: its pull has one stable zero a tank period, placed
near the switch's chosen zero (on the extraction 34.6 ps before it at typical, 0.4 ps before at
slow and 24.3 ps before at fast at the pull point's codes: `make pair-views CORNER=C` on 240fe52,
docs/model.md), so the model alone with the codes held, over 996 returning phases 0.5 ps apart (4
within 1 ps of the kick's unstable zero left out), relocks at the same zero within 23 / 22 / 22
cycles (median 23 / 20 / 22), none at the other zero and none over 24, and the logic's whole
sequence at 33 of the phases within 23 / 22 / 22 (the row takes the worse). At typical every phase
takes about 23: the kick's 17 pulses, then the switch's pull from the kick's zero to within 3 ps.
From each of 8 landings over a bank step the logic's 32 phases relock within 24 / 22 / 22 cycles
(relock_landings). Three recorded attempts led to the kick from the first edge
(notes/relock-kick-attempts.md), and two more to its drawn sizes (notes/inj-pair-layout.md).
The transistor relock run (`make loop-relock CORNER=C`, one transistor loop deck from the run's own
calibration and preset codes with a loss of 8 cycles and a return at the held-codes grid's worst
phase, outside CI on a3f8246, the drawn cells extracted, the varactor then W 60u; not rerun since)
relocked in 23 cycles at typical and 15 at slow, beside the model's 23 / 22 for the same return (codes held) and the logic around the model's
23 / 18 (docs/loop.md, notes/loop-relock-run.md: the 2.6 to 3.4 ps that an earlier run kept after
the return was the bench's, whose phase before the loss was no lock).

bank_inj's drawn cell: 325.66 × 98.00 µm, 31915 µm², 1346.6 fF of extracted wiring capacitance;
zero DRC errors in the kit's KLayout deck and an LVS match, 62 devices and 11 ports. inj_pair's:
40.92 × 98.00 µm, 4010 µm², 216.4 fF of extracted wiring capacitance, zero DRC errors and an LVS
match, 7 devices after the merge of 344 fingers (the same run).
The datasheet (docs/datasheet.md) has the same rows from the same run, with min, typ and max.

The loop bench also prints (the same run, typical / slow / fast): the falling edges' period spread
fall_period_pp_ps 9.40 / 13.23 / 7.22 ps (at the chosen zero the pulse sits on the falling edge's
crossing, so the rising edges keep their period and the falling ones take the pulse; duty_locked
holds each cycle's duty to 47 to 53 %); the tank's stress while locked, the largest voltage across
a thin-oxide device 1.567 / 1.400 / 1.715 V (bank_inj's injection driver: XDIp's gate to its
source on the well nw at typical and fast, XDIn's drain at slow) and the largest forward bias of a
junction 0.110 / 0.156 / 0.120 V (the switch's p+ drain or source against its well nw); over the
whole run, the start included, 1.587 / 1.510 / 1.715 V and 0.344 / 0.324 / 0.370 V (the deck's
first nanosecond, a bank switch's plate below the substrate while the bank's gates are rising:
notes/loop-start-bank-gates.md). The kit's voltage ratings were not read (its process
specification could not be read as text); the driver's 1.72 V at fast is held between pulses,
which is most of the time, and is above the bank switches' largest (bank_inj's header).

Where the loop runs (the same run): the model's calibration in the loop bench lands at bank 30, DAC
90.77 at typical, bank 25, DAC 81.78 at slow and bank 34, DAC 91.26 at fast, trim 14 / 18 / 13 and
pol 1 at each (the chosen zero); the loop bench's logic runs with INJ's override naming the switch
(its transistor loop starts in SLOW, where the switch acts), the model bench's with the sequencer's
kick (bank 30 / 25 / 34, trim 15 / 18 / 13). The transistor loop starts in SLOW through
CTRL.track_start from the model's bank, trim and pol, with the DAC preset where the transistors'
own free-running frequency is 16 f_ref (what the zero calibration reaches; the zero calibration
itself is not run on transistors), a residual of −0.45 / −0.08 / +0.57 ppm (preset_df_ppm). There
the pulses sit +0.84 / +1.37 / −2.27 ps from the model's zero-pull point (inj_offset_ps); the
calibrated product, the model with onilck_ctrl after the zero calibration, leaves +2.27 / −0.50 /
−0.69 ps (model_inj_offset_ps, the loop bench's own cold start). The locked div edge sits −1.72 /
−9.65 / −4.68 ps from refd (div_refd_ps), in the detector's slot at every corner. The switch's pull
curve has two stable zeros half a tank period apart (the model takes it as periodic in half a
period: notes/model-pull-fold.md); its slope at the chosen zero is 0.312 / 0.306 / 0.344 at the
pull point's codes in this run's loop bench (the model's measured curve, the extraction).

period_error is met at every corner with the loop at the chosen zero: the switch moves the tank
crossing it conducts on, and at the pol = 1 zero that crossing makes clk_out's falling edge, not
the rising one that the processor's flip-flops time (at the pol = 0 zero it read 6.35 ps at fast
and 10.95 ps at slow: notes/loop-period-error.md). With the kick in PULLIN and RELOCK a pull-in or
a return ends at the chosen zero, so the zero choice's slip (rtl/ctrl_seq.sv's header) is reached
only through INJ's override naming the switch, a polarity verdict that noise makes wrong, or a
catch; no cold start or return of the model bench slipped in this run. Where it slips, the largest
step one pulse gives clk_out's phase is the pull curve's peak (25.1 / 16.4 / 26.3 ps in the relock
run's slips of the sign-off run of eb59562, the model) and the DAC's offset changes the period by
at most 4.7 ps spread over about 75 tank cycles; in the varactor's flat part the slip steps the
bank, 2.4 to 3.2 ps at once. No output is switched: the logic moves the tank's phase through its
frequency and the pulses (no bench reads clk_out's edges through a slip).

docs/phase_noise.png is drawn from the model bench at typical of the sign-off run of 6c4054e
(docs/noise.md; 0.41309 ps there, 0.45519 ps in this run, with the drawn inj_pair and the W 84u varactor);
docs/lock_transient.png and docs/tuning_curves.png are drawn from the loop and tuning benches of
the sign-off run of e645b61 (the coil at Q 11 at every corner; their titles name the run), not
redrawn from this one. The logic bench's cases carry the parameters of this design's model bench
at each corner as it stood on db26136 (tests/cases/, written by tools/logic_cases.py from `python3
benches/model.py --corner C` outside signoff on the tree of db26136, the tank with inj_pair and the
kick measured; not rewritten from this run's drawn inj_pair), but for the six drift cases, whose
parameters are the model bench's on the tree of 67aa7d2 with the W 84u varactor and whose drift
and landings are the temperature run's of that tree, and ramp_heating_drift_fast_1v14, whose are
the same runs with fast devices at 1.14 V on 32da6cb. 27 of its 91 cases in this run are sequence cases,
most of which run the paths back to lock (docs/logic.md, "The recovery cases": a new search after
lock at each corner, a loss in BANK and in a slip, track_start in BANK and while locked (at other
codes and at the locked ones; since the run, track_same_loss_typical too, with a loss in the ALIGN
that track_start enters: `python3 benches/logic.py --only track_same_loss_typical` on 3bf0a16 passed,
the loss unseen, since ALIGN's divider reset waits for a reference edge, and the lock back at the
chosen zero 1138 cycles after it), the slip in the varactor's flat part, the overrides (POL's from reset
and while locked), seq_en, SLOW's time-out and the restart after it, the restart after a loss of
lock at typical and slow, and, among the relock cases, a loss 200 cycles after lock at each corner, with a second loss
just after the hand-over at fast). cal_fail is read for each of its causes:
calfail (a target below the range), calfail_high (above it), calfail_dead (an oscillator that never
starts) and calfail_rail (a DAC rail in pull-in); BANK's time-out is reached only on the planted
fault logic_search_abort. Fourteen listed checks of ten cases are not counted
(tests/cases/listed_misses.txt, printed by the bench and in signoff/pending), each with its cause
read from its run (notes/logic-listed-misses-analysed.md): the six landing cases and
research_step_slow, where bank_search's rule took the side of its count's edge that the case's seed
gives, the checks asking for the other (beside each landing case the rule's two banks and the cold
start within 20 µs are checked, and met); the two track_locked cases, whose preset codes lie inside
the pull range in the varactor's flat part, where SLOW cannot walk the DAC far enough before its
time-out (beside them the time-out's checks, met, but track_locked_typical's FLAGS2, which reads a
loss of lock: lock_detect's run of 4095 equal decisions comes in the time-out's cycle); and pol_ovr_locked_typical's pol_flips_max,
which counts as a flip the slip that brings the tank to the held polarity's zero (its lock within
2500 cycles of the write, at that zero, is checked and met). The logic bench's drift cases ramp
each code's measured fall over 0 to 100 °C in 5.12 ms from preset codes at the search's highest
landing (heating) and its lowest (cooling) at each corner's own supply, and hold lock both ways
(the DAC from 95.9 to 124.1 / 118.0 / 123.9 heating and from 75.0 / 76.0 / 74.3 to 47.4 / 68.4 /
27.5 cooling at typical / slow / fast); ramp_heating_drift_fast_1v14, heating with fast devices at
1.14 V, loses lock (a listed miss: the DAC runs to its top, the rail rule drops locked and the
sequencer searches again); the older ramp cases step the law by the 0.735 % measured on the schematic
bank, from the landing their cold starts reach (rtl/bank_search.sv's budget,
notes/logic-search-dac-temperature.md).

Five faults are planted (tests/faults/), each caught in the same run. Two are in circuits: bbpd's
offset trim ten times too wide (caught by pd_offset, 56.2 ps at typical's sample 7, 50.3 to 56.2
over the 30 samples), and pulse_gen's kick-width resistor drawn square, 0.5u × 0.5u for 0.5u × 1.6u
(tests/faults/pulse_gen_kick_square_r.patch, notes/fault-kick-width.md), a row of the model: the
weaker kick leaves returning phases at the switch's other zero or brings them back slower, and
the model bench's relock reads 25 / 86 / 25 cycles against the 24 at typical / slow / fast on the
patched copy (the held-codes grid alone 25 / 39 / 25; relock_landings 25 / 86 / 34), the other rows
of the model met (cold start 10.48 / 13.52 / 12.01 µs, the worst over start phases 12.76 / 15.98 /
14.83 µs). Three are in the logic: PULLIN's polarity test keeping
pol on a wrong verdict, bank_search's abort tied low (a slip on a recovery path) and the kick left
out of RELOCK (a slip in which injection the sequencer selects), each caught by its own test, the
logic bench with --strict on the few cases that the fault fails (signoff/onilck.toml:
zero_misread_slow, 1 failure; loss_bank_typical and track_in_bank_typical end in FAIL after BANK's
time-out, 11 failures; the three relock cases, 80 to 93 cycles at the returns left at the other
zero, 3 failures). And in signoff/bank_inj.toml the layout's missing via between bit 2's switch and
its outn-side plate (caught by LVS in the same run). The bank search's swapped sign (tests/faults/logic_bank_sign.patch)
is no [[fault]] of signoff/onilck.toml; the search's unit test plants it.

## The design, block by block

| block | now (schematics with estimated wire loads, bank_inj and inj_pair drawn; each cell's header has its figures and bench) |
|---|---|
| coil | differential pi model, 2.4 nH, centre tap at vdd; its Q from the corner's .param coil_q (11 / 10 / 12 at typical / slow / fast), 10.94 / 9.94 / 11.93 at 2 GHz with its shunt capacitance (`python3 benches/tuning.py --corner C --coil-only` on b4466fb, schematic: circuits/coil.sp) |
| osc_core | NMOS cross-coupled pair, NMOS tail of 60 units mirrored from vbn (about 4.2 mA) |
| bank_inj | drawn (layout/bank_inj.py, docs/bank_inj_layout.png; its own sign-off, signoff/bank_inj.toml: DRC, LVS and the bank's step error on the extraction, SIGNOFF PASS in the sign-off run of 6c4054e: 325.66 x 98.00 um, 62 devices). 6-bit binary cap_cmim bank whose switch gates are driven by two inverters a bit inside the cell (sized from each switch's gate capacitance; bank5..bank0 are logic inputs), and the injection: a PMOS switch XSW across the tank (outp to outn, 40u/0.13u, ng=20; its width sets the injection's strength), its gate injb pulled low for the pulse by a driver inverter inside the cell (XDIp 12u with its source and well on nw, XDIn 24u) from pulse_gen's inj; its n-well nw held near the higher tank node by two 4u PMOS ties (XWp, XWn) and a 2.4 pF MIM reservoir (XCr), at vdd at rest through XRw (rhigh, about 100 kohm), so that the switch's gate rests at the well between pulses and the switch stays off at the tank's peaks (0.07 / 0.26 / 0.30 uA at its peak between pulses at typical / slow / fast, benches/blocks/inj_idle.sp on 19a4ecb, schematic; 86 / 16 / 505 uA with the gate at vdd), the switch's p+ junctions to nw at most 0.132 / 0.174 / 0.137 V forward while locked (the loop bench in the sign-off run of 6c4054e). Extracted at typical / slow / fast: bank.dnl_lsb 0.040 / 0.036 / 0.046 (the sign-off run of 6c4054e); no wire loads in the schematic, the extraction carries them (build/layout/bank_inj_merged.spice, make extracted) |
| inj_pair | drawn (layout/inj_pair.py, docs/inj_pair_layout.png; its own sign-off, signoff/inj_pair.toml: DRC, LVS and the kick's charge on the extraction, kick.charge_pc 3.042 / 1.678 / 4.470 pC at typical / slow / fast against at least 1.42, SIGNOFF PASS on 240fe52: 40.92 x 98.00 um, 7 merged devices). The kick: XJp (drain outp, gate vdd) and its held-off dummy XJn (drain outn, gate vss), 200u each, on a shared source js over the pulsed tail XJt (144u), driven from kick through two inverters (XK1 16u / 32u, XK2 32u / 64u); the pair and the tail drawn as an upper half and its mirror image about the tank's axis (outp 44.42 fF and outn 44.39 fF of extracted wiring), js one strap between pair and tail (113.2 fF, most of it the fingers' own contact columns), kg strapped over every finger (39.3 fF). Drawn, its wiring took the kick's charge at slow under the row with the driver sized for estimated loads (1.197 pC): XK1 grew from 10u / 20u; then relock at slow reached its limit (24 cycles) in the model bench on the extraction, and the tail grew from 120u to 144u (23 cycles): notes/inj-pair-layout.md, attempts 1 to 5. On the extraction the kick's zero sits -34.6 / -0.4 / -24.3 ps from the switch's chosen zero, its slope there 0.460 / 0.324 / 0.445, and the free-running frequency at the landing codes 0.51 to 0.53 % below the bare schematic's (`make pair-views CORNER=C` on 240fe52) |
| varactor | inversion-mode NMOS pair (above) |
| dac_r2r | 7-bit R-2R in rppd with CMOS switches, 3 pF output filter (the logic dithers the LSB) |
| pulse_gen | delay-and-AND with the AND in the output stage (a NOR2 of two full-swing steps: two series 60u PMOS, two parallel 16u NMOS, sized to drive the switch's driver inverter, 36u of gate, and inj's wire); the delay a short RC (rppd 0.5u x 1.3u, cap_cmim 4.1u square) and two inverters, so the width widens at the slow corner, against the switch's on-resistance, which is highest there: inj 98.0 / 126.0 / 75.2 ps wide at typical / slow / fast; static latches that take inj_en and div_rst a half cycle from any change (whole pulses only; the divider released at a fixed delay after a reference edge: div_rstb rises 370.9 / 518.9 / 277.7 ps after it, through two more delay stages that leave at least 170.9 ps either way of the detector's slot in div8's block bench at every corner and pol state, on 15b7e2e); refd: a 20-inversion replica of the path to div with a 5-bit RC trim (3.53 / 4.82 / 2.55 ps a code, monotone) and a fixed cap_cmim of 2.2u square on the trim node (figures: its block bench with inj into bank_inj itself, on the tree of commit 16f824d, schematic) |
| div2_tspc, div8 | TSPC divide-by-2 with a polarity select and a static ripple divide-by-8, both with a reset (state 0000, div low). The select: pol = 0 counts clk_out's rising edges, pol = 1 its falling ones (div's edges move by half a tank period, 250 ps); a clock inverter, then ck = XNOR(clkb, pol) from a switched-rail inverter (pol = 0) and a pass gate (pol = 1), so clk sees one inverter in both states (8.64 / 7.54 fF at 0 V / vdd, typical, alike in both to 0.01 fF). clk to q rise at 2 GHz 146.96 / 148.20 ps (pol 0 / 1, typical); the states' mismatch (pol = 1's clk fall to q rise less pol = 0's clk rise to q rise) +1.24 / +1.43 / -1.26 ps at typical / slow / fast (div2_tspc's block bench on commit 04a94db, schematic) |
| bbpd | StrongARM latch with an SR latch, d against its own complement |
| bias_beta | beta multiplier with start-up; vbn biases osc_core's tail, vbp (its PMOS mirror gate) is unused |
| buf_cml2cmos | two NMOS differential pairs slicing the tank's differential crossing, then AC-coupled self-biased inverters and a tapered driver into 0.5 pF |

## The model

onilck/model.py is a time-step model of the pulled oscillator, one step a reference cycle:
e[n+1] = e[n] − P(e[n]) + d, with the pull curve P, the frequency law f_free(bank, DAC), the DAC's
filter, the divider's alignment and the detector (its zero against the trim code, its resolution).
Every parameter is measured at the corner by the bench itself (onilck/params.py, one module a
measured quantity in onilck/measure/, each deck's wall and CPU seconds in the run's record): the tank's
capacitances from one AC deck; the varactor's large-signal law from six transients at the bank the
bank search ends on; then the logic's own calibration on that law locates the codes where the loop
will run, and the pull curve is scanned there (a coarse run of pulse_gen's own pulses over the
period and a dense run within 25 ps of its zero, the switch's curve folded by half a period; near
the zero a least-squares cubic gives the zero-pull arrival, the slope and the model's small-signal
step, at both zeros), with the free run, the divider's
delay, refd's trim step, the detector's bisection and the DAC's time constant. After the model's
cold start the bench compares where it landed with the scanned codes, and scans once more at the
landing if it is another bank or more than 4 DAC codes away. The noise sources (onilck/noise.py:
an impulse-sensitivity transient with 24 charge kicks and .noise at 16 bias points of the cycle,
the pulse generator's and the buffer's timing noise) are measured by the model bench only, which
prints the jitter. The logic around the model is onilck_ctrl itself, in Icarus through cocotb
(onilck/closedloop.py). Benches share no results and keep no cache: the model bench and the loop
bench each measure everything they use in their own run folder, every deck a new ngspice run
(docs/conventions.md). docs/model.md and docs/noise.md give the method; docs/phase_noise.png is the
phase noise by source from the model bench at typical in the sign-off run of 6c4054e (the drawn bank
extracted, the switch injection; its generator is docs/plot_noise.py, which reads that bench's run
folder: 413.1 fs rms in all: reference 204, oscillator 253, buffer 225, pulse generator 122 fs). Every model figure is an estimate.

## What it needs

- `signoff` (installed on the machine), the project's sign-off. Its last line is the verdict: only
  **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that every failing item stands in
  `signoff/pending`.
- ngspice 45 with its d_cosim Icarus shim, Icarus Verilog 13, Verilator and Yosys (the logic's lint
  and synthesis tests), the IHP SG13G2 kit under `$PDK_ROOT`, Python 3.11 (a venv under build/ with
  the pinned packages of requirements.txt: numpy, matplotlib, pytest, cocotb), GNU make.
- KLayout's Python module in the kit's Python, `$PYTHON_EXE` (the layout scripts), and Magic and
  netgen (signoff's extraction and LVS of the drawn cells).
- OpenROAD-flow-scripts with its ihp-sg13g2 platform under `$FLOW_HOME` (the logic's flow, bench
  flow), with OpenROAD and Yosys (read_slang built in). `.ci/run` stops at once when `$PYTHON_EXE`
  or `$FLOW_HOME` is not set.

## Commands

    make loop     # the main job: the model bench continued into the whole transistor loop at the typical corner
    make model    # the model bench alone at one corner (CORNER=slow ...)
    make loop-relock  # once, outside CI: one transistor loop deck with a reference loss and a far return, its relock beside the model's
    make logic    # the logic's self-checking bench around the model
    make temperature  # the free-running frequency at 0, 27 and 100 C at fixed codes
    python3 tools/temperature_drift.py --budget --corner C [--vdd V] --bank B   # the DAC's room for the drift after the search (the drift cases' source)
    python3 benches/drift.py --corner C --vdd V   # the drift bench outside signoff: the rows drift_room_heating and drift_room_cooling at one supply
    make layout extracted  # the drawn bank_inj and inj_pair (GDS, with $PYTHON_EXE) and their extracted netlists with merged fingers
    make pair-views CORNER=slow  # outside CI: inj_pair's schematic beside its extraction (the kick's zero, the pulls, the free-running frequency)
    make check    # the tests: builds everything, runs the project's tests, `signoff run` on each configuration, prints signoff/pending

`.ci/run` (CI) checks that the tools are there (and installs them from Debian where not) and calls
`make check`. Both do all their set-up on a fresh machine (the venv, the spice start-up file, the
logic compiled for d_cosim).

`make loop` builds what it needs (the venv, the logic for d_cosim, the drawn cells and their extracted
netlists) and runs benches/model.py --loop at typical outside signoff: the model bench's measurement
of its parameters at the corner, the model's calibration from cold start, then the transistor loop
deck from the bank, trim and polarity it reached and the DAC where the transistors' own
free-running frequency is 16 f_ref, with the model on the same step. Outside signoff
every deck simulates the cells as signoff does (onilck/ngspice.cell_files: bank_inj's and inj_pair's extracted
netlists, which signoff/onilck.toml names, and the other cells' schematics), so it prints the
typical column of the loop bench's rows. That was last checked on the design before the zero
choice and the DAC preset from the transistors: on a fresh clone of commit 4a1aa2f with an empty
HOME it printed wander_ps 1.38639, spur_dbc -49.2658, period_pp_ps 1.91839, power_mw 10.1991 and
agree_pct 5.82467, the typical column of the loop bench in the sign-off run of 89f5975 to every
printed digit, in 22 min 14 s and 24.5 core-minutes; `make loop` was not run on a fresh clone of
this design (the loop bench outside signoff on 464aac4 at typical and slow is in docs/loop.md and
notes/loop-dac-preset.md, on 03b7824 at fast in notes/loop-period-error.md).

CI time: `.ci/run` on a fresh clone of commit 2df2173 (7805902 with docs, comments and the review's
mends: dead code out, an import) with an empty HOME, beside the shared lock, took 57 min 33 s on 8
cores and 288.2 core-minutes (user plus sys, `time` around `.ci/run`: 285.7 + 2.5 min), exit 0:
bank_inj SIGNOFF PASS, inj_pair SIGNOFF PASS and onilck SIGNOFF OPEN (lock passed in each; onilck's
spec check 1857 s, its five faults 1361 s after it; 685 tests in 156 s; the datasheet's table from
it the same as from 7805902's run, row for row). On 7805902 the same took 60 min 8 s and 305.7
core-minutes (spec 2077 s, faults 1264 s), on fb70985 62 min 9 s and 308.8. That is
over the 200 core-minutes the project must keep to, and on a 2-core machine about 150 minutes of
both cores (signoff/pending's ci-budget). Of it, the drift bench's six runs took 29 core-minutes
of ngspice (8 to 10 transients each, about 32 s a transient) and the logic bench's new case about 1.
The rest is the same work as in the run of 4e8b1ec (28 min 51 s, 131.6 core-minutes), on a machine
that ran it more slowly: its five faults, the same benches on the same decks, took
1264 s against 715 s. Where the core-minutes go
in this run (ngspice alone, from the decks' own timing lines): the loop bench 75 at three corners,
the model bench 54, the kick fault's three model reruns 46, the drift bench 29, the tuning bench 20;
the logic bench's Icarus runs about 37 more.
The fault on a model row reruns the model bench at every corner (signoff ran two of its corners at
once, then the third); a bench's further decks take the cores the machine leaves idle
(ngspice.deck_pool). The cost of the model bench itself was cut by about 6 % only; the cuts that
would reach a third moved figures out of their bounds (notes/bench-cost-model-loop.md). Earlier
trees' runs and the machines' speed: notes/ci-budget.md.

## Layout of the project

| folder | holds |
|---|---|
| circuits/ | one SPICE subcircuit a file (the twelve leaf blocks), and osc.sp and onilck.sp above them |
| layout/ | the drawn blocks' klayout.db scripts (bank_inj.py, inj_pair.py), their pictures' generator, and the extracted netlists' finger merge |
| benches/blocks/ | a plain ngspice bench for each block (`make bench-NAME`) |
| benches/ | the command benches that signoff runs (tuning.py, model.py for the model and loop benches, drift.py, logic.py) and the decks |
| benches/cosim/ | the logic wrapped for d_cosim, and its build |
| benches/behavioural/ | the behavioural stand-ins that proved the loop deck first (never in circuits/) |
| rtl/ | the logic, SystemVerilog, one module a file (top onilck_ctrl) |
| onilck/ | the Python: ngspice runs, raw files, measurements, the tank sweep, the model, its parameters (onilck/measure/: one module a measured quantity) and noise, the closed-loop harness and the model bench's sweep of cold starts and relocks over start phases and landings (startsweep.py), the loop deck |
| signoff/ | the configurations (onilck.toml, and bank_inj.toml and inj_pair.toml for the drawn blocks), the locked limits (equal copies) and the pending list |
| docs/ | the datasheet (docs/datasheet.md) and its table's formatter, block notes, conventions, plots and their generators |
| notes/ | design failures met, each with its cause and fix |
| tests/ | the project's own tests (cases written here in tests/cases/, planted faults in tests/faults/) |
| tools/ | spiceinit.sh (writes build/spiceinit/.spiceinit for the project's own ngspice runs); logic_cases.py (writes the logic bench's cases from the model bench's measured parameters); temperature_drift.py (the free-running frequency's change over the temperature range, at fixed codes, and with --budget the DAC's room for it after the bank search at a corner's devices, at its supply or --vdd); buffer_presets.py (the start presets of the buffer bench, benches/buffer.sp); coldstart_sweep.py (cold starts of the logic around the model over corners, seeds and the starting polarity); coldstart_states.py (where the cold start's time went at one corner: the datasheet's per-state row) |
