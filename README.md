# onilck

onilck is a 2.0 GHz sub-harmonically pulse-injection-locked LC clock generator for the global clock
of a processor die, at transistor level in IHP SG13G2, 1.2 V (±5 %), 0 to 100 °C. A 125 MHz
reference becomes short (about 100 ps) current pulses injected into the LC tank once every 16 output
cycles (125 MHz × 16 = 2.000 GHz), pulling the oscillator's phase to the reference and suppressing
its noise inside the injection bandwidth. A drift-tracking loop (a bang-bang detector on the divided
output, integrated into a 7-bit varactor DAC code) keeps the free-running frequency centred, so the
injection phase offset and the reference spur stay small; a bank search calibrates the 6-bit cap
bank at start. Circuits are hand-written SPICE subcircuits of the kit's devices, the logic is
synthesisable SystemVerilog, and the model is Python.

```
 ref 125 MHz ─┬─► pulse_gen ──inj──► bank_inj: 6-bit cap_cmim bank + NMOS injection pair ─┐
 (source R,   │      ▲ inj_en  │refd  ▲ bank5..0                                         │
  real edges) │      │         │      │                 coil (pi model, Q 10-12) ════════╡ tank outp/outn
              │   ┌──┴─────────┼──────┴──┐              osc_core: NMOS pair + tail ══════╡
              │   │ logic (SystemVerilog,│ dac6..0 ─► dac_r2r (rppd) ─vtune─► varactor ═══╡
              │   │ 125 MHz): drift      │                                               │
              │   │ tracking (now); the  │◄── div ◄── div8 ◄── div2_tspc ◄──┐            │
              │   │ rest to come         │◄── bb ◄─┐                        │            │
              │   └──────────────────────┘         │                 buf_cml2cmos ◄──────┘
              │                 refd ─────────► bbpd (clk=refd, d=div)      └─► clk_out, 0.5 pF
 bias_beta ─► vbn to osc_core's tail
```

`refd` is the reference delayed in pulse_gen through a chain of inverters that replicates, in gate
delays, the pulse generator's, the buffer's and the divider's part of the path from the reference to
div (the chain's length was set from the locked loop, which also holds the tank's part); it clocks
the detector so that, in lock, its decision is the sign of the injection phase offset. Over corners
its zero is off by tens of ps (signoff/pending, key refd).

## Results

Every row of the specification's locked limits, from the sign-off run of 2026-12-19 of commit
8a0f6f1 (`signoff run signoff/onilck.toml` in `.ci/run` on a fresh clone, verdict SIGNOFF OPEN: not
signed off). All figures are from the schematic (estimated wire loads; nothing is drawn yet);
"worst" is over the row's corners and samples.

| row | limit | figure (worst) | corners | from |
|---|---|---|---|---|
| range_low | f_lowest_ghz ≤ 1.96 | 1.759 GHz (fast); 1.698 typical, 1.637 slow | all | schematic, tuning bench |
| range_high | f_highest_ghz ≥ 2.04 | 2.595 GHz (slow); 2.633 typical, 2.645 fast | all | schematic, tuning bench |
| bank_overlap | overlap_pct ≥ 30 | 240 % (slow); 277 typical, 299 fast | all | schematic, tuning bench |
| varactor_span | span_steps ≥ 2 | 3.77 | typical | schematic, tuning bench |
| jitter | ≤ 1.5 ps | not measured: the model is not built | | model |
| jitter_stretch | ≤ 1.0 ps (stretch) | not measured | | model |
| spur | ≤ −40 dBc | −30.3 dBc (fast); −31.7 typical, −33.9 slow, all locked: unmet | all | schematic, loop bench |
| duty | 47 to 53 % | not measured: the specification's buffer bench (the oscillator into the buffer) is not written; the buffer's own bench with a sine stand-in gave 48.84 to 51.08 % over 270 mismatch samples (by hand, benches/blocks/buf_cml2cmos_mc.sp) | | schematic |
| pd_offset | ≤ 3 ps | 1.31 ps over 30 mismatch samples | typical | schematic, pd deck |
| track_bw | 5 to 12 MHz | not measured: the model is not built | | model |
| drift_bw | ≤ 100 kHz | not measured: the model is not built | | model |
| cold_start | ≤ 20 µs | not measured: the model is not built | | model |
| relock | ≤ 24 cycles | not measured: the model is not built | | model |
| power | ≤ 18 mW | 9.71 mW | typical | schematic, loop bench |
| lock_typical | wander ≤ 3 ps | 1.11 ps: locked | typical | schematic, loop bench |
| lock_corners | wander ≤ 3 ps | 1.61 ps (fast); 1.11 typical, 0.89 slow: locked | all | schematic, loop bench |
| agreement | ≤ 20 % | not measured: the model is not built | | model and schematic |
| logic_bench, logic_cases, logic_reset | 0 failures, ≥ 5 cases, 0 unknown bits | not built (the drift tracker's own Icarus test passes: tests/test_rtl_drift.py) | | RTL |
| slack_setup, slack_hold, route_clean | ≥ 0 ns, ≥ 0 ns, 0 | not built | | OpenROAD flow |

The lock rows come from 26-reference-cycle runs that start about 16 to 31 ps from the lock point;
the detector's zero is off by +25.8 / +10.8 / −34.7 ps at typical / slow / fast at the end of those
runs (docs/timing.md), so over a long run the drift tracker would settle the injection phase offset
there: that is not yet simulated (it needs the model).

docs/lock_transient.png is the injection phase offset per reference cycle of the loop at typical,
from the same sign-off run of commit 8a0f6f1 (its raw file, through docs/plot_lock.py): locked,
1.11 ps of wander over the last 16 cycles.

Open items, each with its reason, are in signoff/pending; CI prints them.

## The design, block by block

| block | first cut (schematic, estimated wire loads; the block's header has its figures and bench) |
|---|---|
| coil | differential pi model, 2.4 nH, Q 10.9 at 2 GHz, centre tap at vdd |
| osc_core | NMOS cross-coupled pair, NMOS tail of 60 units mirrored from vbn (about 4.2 mA) |
| bank_inj | 6-bit binary cap_cmim bank (step 0.65 % at code 32, monotone) and current injection: an NMOS pair (200u, gates at vdd and vss) with a 160u tail pulsed by inj, about 3 pC a pulse |
| varactor | inversion-mode NMOS pair (sg13_lv_nmos: the kit's svaricap stops a transient above 50 °C) |
| dac_r2r | 7-bit R-2R in rppd with CMOS switches, 3 pF output filter (the logic dithers the LSB) |
| pulse_gen | delay-and-AND with the AND in the output stage: a NOR2 (300u PMOS stack, 80u NMOS) of two full-swing steps, ref and ref delayed by an rppd-cap_cmim RC, about 96 ps at typical; refd: an 18-stage inverter chain, a gate-delay replica of the path from ref to div |
| div2_tspc, div8 | TSPC divide-by-2 on the falling clock edge and a static ripple divide-by-8 |
| bbpd | StrongARM latch with an SR latch, d against its own complement |
| bias_beta | beta multiplier with start-up |
| buf_cml2cmos | AC-coupled self-biased inverter stages into a tapered chain, 0.5 pF |

The injection is current injection: the tank's common mode is vdd (centre-tapped coil), so an NMOS
across the tank with its gate at a 0..vdd pulse has no gate drive at the zero crossing; the
specification's short current pulses come from the NMOS pair's pulsed tail (notes/ has the
failure and the figures).

## What it needs

- `signoff` (installed on the machine), the project's sign-off. Its last line is the verdict: only
  **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that every failing item stands in
  `signoff/pending`.
- ngspice 45 with its d_cosim Icarus shim, Icarus Verilog 13, the IHP SG13G2 kit under `$PDK_ROOT`,
  Python 3.11 (a venv under build/ with the pinned packages of requirements.txt), GNU make.

## Two commands

    make loop     # the main job: the closed loop on transistors at the typical corner, printing its lock figures
    make check    # the tests: builds everything, runs the project's tests, `signoff run` on each configuration, prints signoff/pending

`.ci/run` (CI) checks that the tools are there (and installs them from Debian where not) and calls
`make check`. Both do all their set-up on a fresh machine (the venv, the spice start-up
file, the logic compiled for d_cosim). CI time on 8 cores: 18 minutes for the run of commit 8a0f6f1 (`.ci/run` on a fresh clone, empty HOME), the loop bench's three corners the longest part (17.6 minutes each, run side by side with the other benches; the typical corner's loop bench alone, `make loop`'s script by hand on the same machine, took 14.5 minutes).

## Layout of the project

| folder | holds |
|---|---|
| circuits/ | one SPICE subcircuit a file (the eleven leaf blocks), and osc.sp and onilck.sp above them |
| benches/blocks/ | a plain ngspice bench for each block (`make bench-NAME`) |
| benches/ | the command benches that signoff runs (tuning.py, loop.py) and the decks |
| benches/cosim/ | the logic wrapped for d_cosim, and its build |
| benches/behavioural/ | the behavioural stand-ins that proved the loop deck first (never in circuits/) |
| rtl/ | the logic, SystemVerilog |
| onilck/ | the Python: running ngspice, reading raw files, the measurements, the tank sweep, the loop deck |
| signoff/ | the configuration, the locked limits (an equal copy) and the pending list |
| docs/ | block notes, conventions, plots and their generators |
| notes/ | design failures met, each with its cause and fix |
| tests/ | the project's own tests (cases written here in tests/cases/) |
