# onilck

onilck is a 2.0 GHz sub-harmonically pulse-injection-locked LC clock generator for the global clock
of a processor die, at transistor level in IHP SG13G2, 1.2 V (±5 %), 0 to 100 °C. A 125 MHz
reference becomes short (about 100 ps) injection pulses that short the LC tank once every 16 output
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

`refd` is the reference delayed in pulse_gen through a replica of the injection-to-divider path; it
clocks the detector so that, in lock, its decision is the sign of the injection phase offset.

## Results

RESULTS_TABLE

## What it needs

- `signoff` (installed on the machine), the project's sign-off. Its last line is the verdict: only
  **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that every failing item stands in
  `signoff/pending`.
- ngspice 45 with its d_cosim Icarus shim, Icarus Verilog 13, the IHP SG13G2 kit under `$PDK_ROOT`,
  Python 3.11 (a venv under build/ with the pinned packages of requirements.txt), GNU make.

## Two commands

    make loop     # the main job: the closed loop on transistors at the typical corner, printing its lock figures
    .ci/run       # the tests: builds everything, runs the project's tests, `signoff run` on each configuration, prints signoff/pending

`.ci/run` calls `make check`. Both do all their set-up on a fresh machine (the venv, the spice start-up
file, the logic compiled for d_cosim). CI_TIME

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
