# The model's parameters and the model bench

The model (onilck/model.py) is a time-step model of the pulled oscillator, one step a reference
cycle. Its parameters (model.Params) are measured at each corner from short block simulations
(onilck/params.py, `measure(run)`), and the model bench (benches/model.py) runs the model from them.
Under signoff the decks simulate bank_inj as the netlist extracted from its layout (onilck.toml's
[[cell]] bank_inj: capacitance only, fingers merged, `make extracted`), the other blocks as
schematics with estimated wire loads; outside signoff (`python3 benches/model.py`) the same cells
(onilck.ngspice.cell_files reads onilck.toml's [[cell]] keys). The tables of the landing scan and the
Params below are of older runs on bank_inj's schematic with its estimated wire loads, each with its
commit; the drawn bank's figures are under "On the drawn bank". Every figure the model bench prints
is an estimate from the model, not a transistor measurement.

## What is measured, and how

| parameter | from | deck (runs) |
|---|---|---|
| law: L | the coil's differential admittance at 1.9 and 2.1 GHz fitted to its pi model (L, R, shunt C); L_eff = L + R^2/(w^2 L) at 2 GHz, the inductance that resonates the tank with the series loss counted | caps (AC) |
| law: c_fixed, c_bits | the tank without coil and varactor (osc_core, bank_inj with inj held low, buf_cml2cmos into 0.5 pF and div2_tspc) driven by two sources at vdd, +-0.5 V AC: C = Im(Y)/(2 pi f) at 2 GHz, Y = (I_p - I_n)/2; all bits off, each bit alone, all on (the sum's check); c_fixed adds the coil's shunt C | caps (AC, alter) |
| law: c_var(code) | the varactor alone, vtune from dac_r2r at DAC codes 0, 4, ..., 124, 127 (the .op of each code sets vtune) | caps (AC, alter) |
| law: c_var(code), large-signal | six transients of the tank at the bank the logic's search would end on at SEARCH_DAC on the small-signal law (params.search_bank; DAC codes 0, 60, 78, 94, 108, 127; tank, bias, DAC, buffer into 0.5 pF, divide-by-2; 50 mV start at the operating point, 5 ps steps; frequency over the whole cycles after 6 ns of 12 ns): at each code the capacitance that L and the small-signal fixed and bank capacitances leave for the varactor (measure/varactor.py's large_signal_varactor), scale 1; the small-signal table is kept only for the caps deck's record. The tank's swing averages the varactor's C-V curve, so the small-signal table's gain was up to 3 times too steep (2.8 against 0.8 MHz/LSB at the steepest code, typical). A c_var at or a little below zero (the small-signal rest takes nearly all of the tank's capacitance near the varactor's smallest end) is kept as measured down to minus the deck's resolution there: dC = 2 C df / f, df the difference between the frequencies of the two halves of the window (the frequency still moving as the deck settles); below that, or with a frequency missing or not finite, the measurement fails | 6 freq runs |
| law: error | the law against the free run at the pull point (its frequency over 5 to 77 ns); the bank-0 and bank-63 runs at DAC 64 were cut (notes/ci-budget.md) | the free run |
| pull curve | at the predicted landing (below): runs from pulse_gen itself (the reference through about 50 ohm of rppd, 100 ps edges) into bank_inj's injection input, about 16 tank periods apart (the loop's spacing), each pulse placed while the run is stopped (notes/model-pull-scan-clustering.md). The switch's pull is taken as periodic in half a tank period (model.PullCurve.fold; below, "The fold"): every sample counts at its phase and half a period on. The coarse run's 7 pulses lie on a uniform grid over the whole period: the first lands where it may (no delay known yet) and the others are placed at whole sevenths of the period after its landing (an odd count: folded, the 7 fall on 7 phases T0/14 = 35.7 ps apart, where the 11 unfolded of the scan before were 45 ps apart); the folded chords give the pol = 0 zero's first arrival (of the rising zeros, the one nearest the tank's rising zero crossing) and the placement's fixed offset. The dense run's 6 pulses, all placed (the first from the coarse run's reference-to-centre delay), evenly within +-25 ps of the pol = 0 estimate only. If the zero falls where the fit's window holds fewer than two samples on a side or fewer than six in all (model.PullCurve.fit_window), a further dense run of 3 pulses goes on the short side, at 0.2 to 0.7 of the window from the zero as the scan so far gives it (measure/pull.py's extra_targets), at most twice; still short, the measurement fails. The shift of the tank's rising zero crossings against a free run of the same tank and loads (the whole divider included; as long as the coarse run, the longest), from the window 4 to 1 periods before a pulse to the same window before the next. In model.PullCurve the samples within 40 ps of the pol = 0 zero after folding (25 ps before the two-zero scan, then 30; the dense run sits +-25 ps about the coarse chord's zero, which the bend of the curve put 8.4 ps off at typical and about 15 ps at slow with a wider pulse, on 71 ps chords: notes/model-pull-fit-window.md) are replaced by a least-squares cubic through them (a0 its rising root; P and P' there from the cubic), which stands at the other zero, exactly -T0/2, too; the rest of the period is the folded samples, linearly interpolated (notes/model-pull-landing-scan.md, notes/model-pull-two-zeros.md, notes/model-pull-fold.md) | pull_coarse, pull_dense (pull_extra1, 2 when the window is short), free (transient, 5 ps) |
| z0_s | offset + D_pc - a0 + h + D_buf + D_div - D_refd, wrapped to half a tank period (below); D_div from the free run's divider | all of the above, trim, pd |
| ztrim_step_s | refd's delay at trim codes 0, 16, 31: (d31 - d0)/31, and the middle code's bow | trim (transient) |
| det_sigma_s | the final bracket of benches/pd.sp's bisection at the corner (one nominal sample): the resolution the bisection reached; the latch's own noise is not simulated | pd |
| walk_s | benches/model.py: from the white part of the oscillator's noise (onilck/noise.py's W and q_max): c = W / (8 pi^2 q_max^2 f0^2), walk = sqrt(c T_ref) ("Jitter and Phase Noise in Ring Oscillators", IEEE JSSC 1999, its 1/f^2 relation); the flicker part is left to the jitter estimate | noise (the ISF transient and .noise) |
| dac_tau_s | a 1 A AC test current into a second dac_r2r's output (code 64, varactor load with gates at vdd): tau = 1/(2 pi f_3dB) of its output impedance | caps (AC) |

The detector's zero. With the tank at the zero-pull point its rising zero crossing comes a0 before
the pulse centre, which comes D_pc after the reference (at pulse_gen's port, vdd/2); the tank's
falling crossing comes h later, clk_out falls D_buf after it (buffer, at the tank's free-running
amplitude), div rises D_div after that (div2_tspc toggles on clk_out's falling edge; div8's cause
walked back through q); refd rises D_refd after the reference, and bb flips with div early by the
detector's own offset (benches/pd.sp's bisection). The divider's alignment is assumed to put div in
the slot nearest refd, so z0 is taken within half a tank period.

Where the pull is scanned. The caps deck's small-signal law gives the bank the logic's bank search
would end on at SEARCH_DAC (96, read from rtl/ctrl_seq.sv; params.search_bank follows
rtl/bank_search.sv with each window's likeliest count), and the varactor's large-signal law is
measured at that bank. On the large-signal law the landing is predicted again (params.predict_landing:
the bank the search ends on, and the DAC code where the law gives 16 f_ref there, which the
detector-zero calibration steps to), and the pull, free and noise decks run at that bank and the
nearest whole code. After the model's cold start the bench compares the calibration's landing with
that point: another bank, or the DAC more than DAC_TOL = 4 codes off, and the pull, free and divider
decks run once more at the landing (params.remeasure_pull), the model's figures come from there and
the record holds both points (pull_points; stderr says so). The tolerance: over the 24 codes and 3
banks between the middle-DAC point and the landing at typical, a0 moved by 1.3 ps and the slope at
the zero by 9 %; 4 codes is a sixth of that, about 0.2 ps and 1.5 %. Before this, the pull was
scanned at the bank nearest 2 GHz at DAC 64 (bank 32, DAC 71 at typical), and the model's lock
point, track_bw, relock and the detector's zero were read 3 banks and about 27 codes from where the
loop runs (notes/loop-detector-zero-bias.md).

Parallel: two ngspice processes (a ThreadPoolExecutor of two), one thread each; under signoff one.

## Two stable zeros: the switch's pull in the model's terms

The model's step (the project's model equations, "Phase-domain pulse injection"):
e[n+1] = e[n] - P(e[n]) + d, with P the pull curve, periodic in T0 = 500 ps, and d the drift of
the free-running tank over one reference cycle. A lock is a point e_ss with P(e_ss) = d on a branch
where 0 < P'(e_ss) < 2, and a phase step about it decays by 1 - beta a reference cycle, beta =
P'(e_ss).

A switch across the tank (bank_inj's PMOS from outp to outn, its gate pulsed low) pulls the tank's
differential voltage toward zero, so the tank is pulled toward a zero crossing at the pulse, rising
or falling: P rises through zero twice a period, half a period apart, with a falling (unstable)
zero between them on each side. In the model:

- e = 0 is the pol = 0 zero: the stable zero at which the pulse's centre lands nearest the tank's
  rising differential zero crossing (outp - outn rising). The other stable zero, e_1, is at
  -T0/2: the measured curve is folded by half a period (below, "The fold"), so the two have one
  slope, P'(0) = P'(e_1) = beta_0, and one pull range (the least and largest pull on a branch,
  PullCurve.pull_range(near=zero)); model.PullCurve.stable_zeros lists them. The model itself does
  not assume the fold: a curve given by its samples (the logic's cases, tools/logic_cases.py) may
  have two unlike zeros, and every function below takes the zero it works about.
- A lock can sit on either branch: P(e_ss) = d near 0 or near e_1 (PullCurve.lock_point(d,
  near=zero)); the tracking bandwidth follows the slope of the branch the tank sits at
  (model.step_response(..., near=zero)). Which zero the tank reaches depends on where the pulses
  first meet it: the unstable zeros bound the two basins, so a reference returning after a loss
  brings the tank back to the zero whose basin its phase falls in, within a few cycles of
  (1 - beta) decay once near it.
- The detector sees div's advance, which the polarity select moves by half a tank period: with the
  tank at e (plus whole periods) and the divider aligned to the nearest slot, div's advance is e with
  pol = 0 and e - T0/2 with pol = 1 (each wrapped to within half a tank period;
  Oscillator.div_advance). With the detector's zero z (trim code ztrim) the decisions hold div's
  advance at z, so a lock sits at e_ss = z with pol = 0 and at e_ss = T0/2 + z with pol = 1. At the
  pol = 0 zero the injection phase offset is z; at e_1 with pol = 1 it is z - (e_1 - T0/2), so the
  two zeros' trims differ by the asymmetry e_1 - T0/2 over ztrim_step_s (none on the folded curve:
  the real asymmetry, a few tenths of a ps in the scans with a fit at each zero, is the model's
  error there). With the wrong pol, div
  sits about half a tank period from the detector's zero and bb reads one sign: the logic's
  polarity decision (docs/logic.md) is what finds the right one.

How the bench takes them: the cold start's lock is read against the zero it sits at (the phases the
pulses met over the 3000 cycles past lock, each wrapped about the stable zero nearest their circular
mean: benches/model.py lock_phase), so a lock at a zero near +-T0/2, whose phases straddle the wrap,
reads its own offset; beta and the jitter estimate are taken there, and track_bw is that branch's
(the record, model_params.json's lock, holds track_bw on each zero's branch). Relock returns the
reference at 32 phases over one tank period, T0/32 apart, (k + 1/2)/32 of a period after the lock
and in the divider slot k mod 16 for k = 0 .. 31 (RELOCK_PHASES_S): with the unstable zeros a
quarter period from the stable ones, 16 return the tank to the zero it left and 16 to the other, and
phases k and k + 16 meet the same slot at the same phase against each zero. relock_cycles is the
worst; onilck/closedloop.py judges each return against the zero the tank comes back to.

How well the scan resolves the curve between the zeros, which a relock from far crosses: linear
interpolation between the folded coarse samples, 35.7 ps apart (7 pulses; before the fold, 11
pulses unfolded, 45 ps, and before those 7 unfolded, 71 ps, with which the model's relock read up
to 2.2 times a synthetic curve's own worst: notes/model-pull-two-zeros.md). relock_cycles on a
two-zero curve is an estimate on the pessimistic side.

## The fold

Why. The switch (XSW, between outp and outn), its driver's gate coupling to both nodes, the well
ties XWp and XWn, osc_core and the bank are differential and symmetric: half a tank period on,
outp and outn have traded places and the circuit sees the same thing. Only the loads break the
symmetry, slightly; the scans below measure how much. So the pull at a
pulse's arrival a is taken to be the pull at a + T0/2 (model.PullCurve.fold): every scan sample
counts at both, the coarse run's 7 pulses fall on 7 phases 35.7 ps apart, and the dense run at the
pol = 0 zero gives the other zero's fit too (exactly -T0/2, one slope, one pull range). The fold is
made by copying each sample half a period on, not by a curve of period T0/2: the model's curve stays
one over the whole tank period, with its two zeros where the tank and the polarity select see them,
and nothing downstream changes.

The evidence: the model bench on the tree of 82161de (`signoff sim signoff/onilck.toml model
--corner CORNER -j 1`; a dense run of 6 pulses and a local cubic at each zero, so each zero measured
on its own; the drawn bank extracted, XSW 40u; model estimates):

| | typical | slow | fast |
|---|---|---|---|
| the other zero: e; slope; pull range | -249.97 ps; 0.344; -23.9 to +7.6 ps | -249.95 ps; 0.271; -21.8 to +6.6 ps | -249.62 ps; 0.402; -30.9 to +10.9 ps |
| the pol = 0 zero: slope; pull range | 0.341; -26.5 to +9.3 ps | 0.273; -19.9 to +5.9 ps | 0.391; -29.5 to +9.5 ps |
| track_bw at the two zeros | 8.80 / 8.71 MHz | 6.19 / 6.23 MHz | 10.33 / 9.90 MHz |

The other zero lies 0.03 to 0.38 ps from half a period; the slopes differ by 0.002 to 0.011 (up to
3 %, within the 4 % to which this scan reads a slope: notes/model-pull-fit-window.md), the ends of
the pull ranges by up to 2.6 ps (linear interpolation between coarse samples 45 ps apart, whose
extremes fall where the samples fell), track_bw by up to 4.3 %. What the fold takes as the model's
error: the asymmetry of a few tenths of a ps in the zero's position (it would move the other zero's
trim by about a tenth of a code) and of up to 3 % in the slope.

The scan's counts: the coarse run 7 pulses (11 before), the dense run 6 at the pol = 0 zero (12
before: 6 at each zero), the free run as long as the coarse run (12 pulse spacings before, the
dense run's); a run of n pulses lasts T_FIRST + (n + 1/2) 17 tank periods, so the three transients
simulate 21.5 pulse spacings against 36.5. The repair (further dense runs of 3 on a short side of
the zero, at most two) runs only when the dense run leaves the fit's window short; in the runs
below it did not run (4 samples on each side of the zero at every corner).

The model bench with the fold, `env PATH=$PWD/build/venv/bin:$PATH /usr/bin/time -v signoff sim
signoff/onilck.toml model --corner CORNER --out build/sim_model_CORNER -j 1` on the tree of
b851ac2, the three corners side by side on this machine (shared with other work; bank_inj
extracted, the other cells schematics); in brackets the runs of 82161de above (model estimates):

| | typical | slow | fast |
|---|---|---|---|
| calibrated: bank, DAC, trim, pol | 34, 93.410, 7, 1 (34, 93.395, 7, 1) | 30, 109.352, 10, 1 (30, 110.141, 9, 1) | 40, 105.277, 4, 0 (40, 105.582, 3, 1) |
| the stable zeros (e 0 and -250.00 ps): slope; pull range | 0.339; -25.2 to +9.3 ps | 0.274; -21.9 to +6.3 ps | 0.389; -29.4 to +10.9 ps |
| lock: the zero; offset from it; beta | -250.00 ps; -2.32 ps; 0.349 | -250.00 ps; -3.69 ps; 0.287 | 0.00 ps; -1.66 ps; 0.397 |
| coldstart_us | 17.732 (22.548) | 15.34 (15.444) | 9.66 (14.892) |
| relock_cycles (32 phases) | 17 (20) | 20 (23) | 15 (15) |
| track_bw_mhz (the same at both zeros) | 8.659 (8.798 / 8.710) | 6.762 (6.191 / 6.234) | 10.226 (10.327 / 9.903) |
| drift_bw_khz | 68.70 (65.17) | 79.83 (75.69) | 58.08 (58.45) |
| jitter_ps | 0.404 (0.403) | 0.425 (0.446) | 0.516 (0.515) |
| parameter decks: wall; ngspice and reduction | 524.0 s; 520.3 s (867.3; 863.4) | 507.8 s; 504.8 s (843.7; 840.6) | 540.8 s; 538.4 s (895.3; 891.8) |
| of which free + coarse + dense | 57.5 + 167.5 + 125.9 = 350.9 s (655) | 60.2 + 153.9 + 127.5 = 341.6 s (629) | 66.8 + 159.1 + 130.1 = 356.0 s (658) |
| the other decks (pd, caps, frequency chain, trim, divider) | 169.3 s (208.6) | 163.1 s (212.2) | 182.3 s (233.5) |
| the whole bench, user + sys | 756.9 s | 760.2 s | 800.2 s |

The other decks are the same in both trees and took 20 to 22 % less here: the machine's load
differed between the two sets of runs, so the raw difference of the pull decks (about 300 s a run)
overstates the fold's saving. Scaled by the other decks' ratio, the 82161de pull decks would have
taken 483 to 531 s under this load, against 342 to 356 s: about 140 to 180 s a parameter run, some
21 to 27 core-minutes over a CI's nine (an estimate by that scaling, not a run of both trees side by
side). The bench's user + sys for the 82161de runs was not recorded. notes/model-pull-fold.md has
the 32-phase relock lists and the scans.

## Cost

measure() runs its decks on two threads, one ngspice process each; the noise sources add about 100
to 120 core-seconds, the logic around the model (cold start, relock at 16 phases (32 since the two-zero curve), the drift step)
about 60 s of one core. With the pull scan's pulses 16 tank periods apart, measure() took 345 to
359 s of wall time and 667 to 671 s of ngspice and reduction at each corner (`python3 benches/model.py --corner CORNER` on the tree of
162b37a, 2026-12-19 about 14:42 UTC, the three corners and the logic bench side by side on 8 cores). With the
switch, the fold and its 7 + 6 pulses (one ngspice process under signoff's -j 1), 505 to 538 s of
ngspice and reduction a corner on the tree of b851ac2 ("The fold", above). The cost's history is in
notes/model-params-cost.md.

## The landing scan: where each corner's pull was measured (bank_inj's schematic; estimates from the model)

`signoff sim signoff/onilck.toml model --corner CORNER` at commit 1be0ed8 (the typical run's
docstrings aside), one run a corner; the loop bench at typical only (notes/loop-model-step-comparison.md).
The table below the next heading is the earlier middle-DAC scan's, kept for comparison. These runs had
bank_inj's schematic with its estimated wire loads and XCf 21u, the 144u injection tail and
pulse_gen's RC-only pulse width without the fixed capacitor on refd's trim node. The tail was 92u
from commit 1b60ef2 (notes/loop-track-bw-tail-width.md) and is 112u on the drawn bank; the tables
are a record of those runs, not of the present design.

| | typical | slow | fast |
|---|---|---|---|
| varactor's law at bank; its resolution | 36; 0.65 to 1.14 fF | 31; 0.52 to 0.96 fF | 40; 0.39 to 0.81 fF |
| c_var large-signal (codes 0 / 94 / 127) | 158.7 / 63.5 / 11.7 fF | 150.6 / 53.0 / 9.0 fF | 186.6 / 106.2 / 43.7 fF |
| the law's prediction; the logic's calibration on the law | 35, 94.41; 36, 114.11 | 31, 106.20; 31, 106.20 | 40, 101.06; 40, 101.07 |
| pull scanned at (bank, DAC); free period | 36, 114; 499.57 ps | 31, 106; 499.84 ps | 40, 101; 500.05 ps |
| a0; slope at the zero (cubic fit) | 285.66 ps; 0.539 | 290.93 ps; 0.451 | 283.72 ps; 0.487 |
| pull range | -77.3 to +33.3 ps | -47.9 to +25.0 ps | -86.2 to +27.8 ps |
| z0_s (trim 16) | +6.92 ps | +26.03 ps | -5.48 ps |
| calibrated: bank, DAC, trim; lock point; beta there | 36, 114.98, 17; +3.25 ps; 0.530 | 31, 106.35, 21; +0.82 ps; 0.451 | 40, 101.05, 14; -0.15 ps; 0.488 |
| track_bw (limit 5 to 12 MHz) | 15.75 MHz: over | 12.29 MHz: over | 13.74 MHz: over |
| relock, cold start, drift_bw, jitter | 15, 12.07 us, 47.56 kHz, 0.412 ps | 18, 13.78 us, 55.11 kHz, 0.372 ps | 15, 11.64 us, 42.97 kHz, 0.515 ps |
| parameter decks' core seconds (machine shared) | 517.7 | 361.0 | 553.2 |

## The Params and the model's lock (bank_inj's schematic; estimates from the model)

The loop benches at each corner on 2026-12-19 (`python3 benches/model.py --loop --corner CORNER` on the tree of 162b37a,
about 14:42 UTC, the three corners side by side; bank_inj's schematic with its estimated wire
loads, the 144u tail, pulse_gen's RC-only width; not rerun on the present design): the model's
part of each. The loop bench
recalibrates the law's scale at the calibrated codes with one transient at the loop deck's step
(2.5 ps in these runs, 5 ps since); the table's law is the model bench's.

| | typical | slow | fast |
|---|---|---|---|
| core seconds of measure() (wall) | 667 (357 s) | 671 (359 s) | 668 (345 s) |
| pull point (bank, DAC) | 32, 71 | 28, 72 | 37, 64 |
| L_eff | 2.420 nH | 2.420 nH | 2.420 nH |
| c_fixed | 1.395 pF | 1.452 pF | 1.341 pF |
| c_bits (bank0, bank5) | 32.1, 1062 fF | 35.6, 1175 fF | 28.5, 948 fF |
| c_var large-signal (codes 0 / 78 / 127) | 159.5 / 102.9 / 16.2 fF | 151.2 / 88.3 / 11.9 fF | 190.1 / 144.3 / 49.7 fF |
| law error at bank 0 / bank 63 (DAC 64) | +2.00 / -0.29 % | +1.82 / -0.15 % | +2.13 / -0.33 % |
| pull curve: range; slope at the zero-pull point | -73 to +36 ps; 0.412 | -52 to +25 ps; 0.379 | -83 to +39 ps; 0.441 |
| a0 (zero-pull arrival after the rising crossing) | 291.0 ps | 294.1 ps | 288.5 ps |
| D_pc, pulse width | 315.2, 89.0 ps | 423.7, 106.7 ps | 244.0, 72.4 ps |
| h, D_buf, D_div | 247.9, 235.3, 629.2 ps | 248.0, 330.0, 883.9 ps | 249.2, 166.5, 466.7 ps |
| D_refd (trim 16); ztrim_step_s | 1135.8 ps; 3.67 ps | 1569.7 ps; 5.03 ps | 851.3 ps; 2.65 ps |
| detector offset; det_sigma_s | +0.18 ps; 0.15 ps | -0.27 ps; 0.15 ps | +1.47 ps; 0.15 ps |
| z0_s (trim 16) | +1.0 ps | +21.6 ps | -11.9 ps |
| dac_tau_s | 37.4 ns | 44.4 ns | 31.3 ns |
| walk_s | 22.3 fs | 24.7 fs | 18.7 fs |
| noise: L_osc white W; q_max | 4.62e-23 A2/Hz; 1.53 pC | 5.55e-23 A2/Hz; 1.52 pC | 3.61e-23 A2/Hz; 1.62 pC |
| noise core seconds | 189 | 186 | 164 |
| calibrated: bank, DAC, trim | 35, 98.26, 16 | 30, 89.21, 20 | 40, 104.90, 11 |
| injection phase offset after tracking | +1.18 ps | +1.32 ps | +1.40 ps |
| beta at the lock point | 0.412 | 0.379 | 0.441 |
| jitter terms ref / pulse / osc / buf | 229 / 144 / 149 / 226 fs | 218 / 173 / 158 / 123 fs | 239 / 144 / 131 / 392 fs |

With the pd deck at 1 ps steps and 0.9 ns (since the runs above: notes/ci-budget.md), the sign-off
run of 80d0295 (bank_inj's schematic) reads the detector's offset at fast as +2.21 ps (z0_s -11.2 ps), and the fast
corner's calibration reaches bank 40, DAC 105.01, trim 11, with the injection phase offset after
tracking at +2.00 ps (beta 0.441); typical and slow give the same calibration and figures as
above.

The model bench's figures (jitter_ps, track_bw_mhz, drift_bw_khz, coldstart_us, relock_cycles) are
in the README's results table with their runs.

## On the drawn bank

`signoff sim signoff/onilck.toml model --corner C` at slow and fast and `signoff sim
signoff/onilck.toml loop --corner typical`, on the tree of commit 1669aa7, whose devices are those
of commit e555f08 (bank_inj extracted, XJt 112u; pulse_gen with the shorter RC, two inverters and
the fixed 8.5 fF on refd's trim node; model estimates):

| | typical | slow | fast |
|---|---|---|---|
| calibrated: bank, DAC, trim | 32, 94.24, 15 | 28, 107.25, 20 | 36, 87.19, 11 |
| beta at the lock point | 0.387 | 0.391 | 0.379 |
| detector's zero at trim code 16 (z0_s) | -1.7 ps | +22.1 ps | -13.1 ps |
| cold start, relock, track_bw | (the loop bench prints the loop's figures only) | 13.6 us, 20 cycles, 10.05 MHz | 14.0 us, 20 cycles, 9.62 MHz |

The loop bench at typical in the same tree: wander 1.21 ps, spur -34.0 dBc, power 10.84 mW,
agreement 10.4 %, injection phase offset +0.06 ps (transistors, the model for agreement). The other
Params of these runs (c_fixed, c_bits, the law's error, a0, the delays) are not recorded in this
file.
notes/loop-drawn-bank-pulse-width.md has the runs before pulse_gen's and refd's changes on the drawn
bank (cold start 26.7 us at slow with the RC-only width).

## The pair's two views (benches/pair_views.py)

`make pair-views CORNER=C` (`python3 benches/pair_views.py --corner C`, outside signoff only) prints
inj_pair's figures of the pull on its schematic beside its extraction at one corner, with the
difference (extracted less schematic), and writes them to build/run/C-views/table.txt and table.json
with the command, the commit and each column's source. Each view is its own process and run folder
(build/run/C-views/schematic, .../extracted) and measures the Params as the model bench does
(onilck/params.py: caps, the varactor's law, detector, trim, divider, the switch's and the kick's
scans with the free run), and nothing else: no noise decks, no relock, drift or jitter runs. The
extracted view simulates every cell as onilck.toml has signoff simulate it, inj_pair from the netlist
its [[cell]]'s `extracted` key names; the schematic view the same cells but inj_pair from
circuits/inj_pair.sp (onilck.ngspice.cell_files' `schematic` argument, which a Run carries to every
deck; under signoff it is refused). Without that key, or with its netlist not built, the command
fails before any deck: there is no fallback to the schematic.

Both views run their pull decks at the same codes, the extraction's: the extracted view finds where
the logic's calibration lands on its law (the model bench's locate) and both scan at that bank and
the nearest whole DAC code; where the extraction's cold start on its measured Params then lands
another bank or more than DAC_TOL = 4 codes off, both scan once more at that landing. The views
share those codes only (the command passes them from one process to the other). The cold starts run
without the phase walk (no noise is measured), as the loop bench's.

The rows (onilck/views.py, read from each view's model_params.json; a missing figure fails): the
codes and the free-running frequency there (the free run's period); the pol the cold start reached
and the switch's chosen zero it locked at (e, -250 ps for pol 1); the kick's stable zero in the
switch's phase and its difference from the chosen zero (negative: before it); the kick's slope at its
zero and the switch's at the chosen zero; the + and - peak pulls a pulse of the kick and of the switch
(over the scanned samples); the kick's width at its port (vdd/2 to vdd/2, in the kick's scans).

`--same-views` tests the command: the extracted column takes
inj_pair's schematic through a temporary [[cell]] (extracted = "circuits/inj_pair.sp") in a copy of
the configuration in build/run/C-views-same/, so the two columns go through the two paths and must
be equal (the command fails otherwise). `make pair-views CORNER=C PAIR_VIEWS_FLAGS="--same-views
--processes 1"` on the tree of ce43e32, one ngspice a view, the views side by side on a shared
8-core machine: every row equal at each corner; 298 s wall and 596 core-seconds at typical (make's
`/usr/bin/time`), 298 s and 596 at slow, 318 s and 636 at fast. With the default --processes 2 (up
to four ngspice at once) the wall time is shorter; it was not run. On those runs (schematic, bank_inj
extracted, the model's cold start for the chosen zero):

| | typical | slow | fast |
|---|---|---|---|
| codes (bank, DAC), the calibration's landing | 32, 92 (91.95) | 27, 84 (84.54) | 36, 85 (85.43) |
| free-running frequency there (GHz) | 2.000280 | 1.999839 | 1.997089 |
| chosen zero (pol), the kick's zero less it (ps) | 1, -32.50 | 1, -4.23 | 1, -25.45 |
| the kick's slope at its zero, the switch's at the chosen zero | 0.471, 0.342 | 0.344, 0.311 | 0.424, 0.345 |
| the kick's peak pulls (ps) | +50.56 / -62.23 | +43.33 / -59.61 | +38.72 / -74.79 |
| the switch's peak pulls (ps) | +10.31 / -26.83 | +13.41 / -18.25 | +10.19 / -33.37 |
| the kick's width at its port (ps) | 102.64 | 131.76 | 81.35 |

The model bench's own record at typical (`python3 benches/model.py --corner typical` on the same
tree, two ngspice at once, its cold start with the measured phase walk) gives every one of these
figures to the last digit of its JSON (onilck/views.py's figures on its model_params.json): the
same codes, curves and zeros. The rescan at the extraction's landing did not occur at any of the
three corners (the landings within 0.6 codes of the scanned point); it is tested with the
measurement faked (tests/test_views.py).

On the drawn inj_pair (`make pair-views CORNER=C PAIR_VIEWS_FLAGS="--processes 1"` on the tree of
c27b628 with 240fe52's change, the cell as it is drawn: XK1 16u / 32u, the tail 144u; 300 to 320 s
of one core a view, the three corners side by side), schematic / extraction:

| | typical | slow | fast |
|---|---|---|---|
| codes (bank, DAC), the extraction's pull point | 31, 90 | 26, 81 | 35, 85 |
| free-running frequency there (GHz) | 2.008143 / 1.997835 | 2.010909 / 2.000419 | 2.006858 / 1.996354 |
| the kick's zero less the chosen zero, pol 1 (ps) | -31.03 / -34.62 | +2.96 / -0.37 | -21.39 / -24.34 |
| the kick's slope at its zero | 0.501 / 0.460 | 0.369 / 0.324 | 0.477 / 0.445 |
| the switch's slope at the chosen zero | 0.321 / 0.318 | 0.306 / 0.308 | 0.341 / 0.349 |
| the kick's peak pulls (ps) | +53.68 -74.79 / +54.36 -66.73 | +50.82 -68.08 / +50.09 -59.52 | +42.70 -85.18 / +44.48 -80.37 |
| the switch's peak pulls (ps) | +9.18 -28.87 / +9.32 -28.72 | +13.87 -18.37 / +14.65 -18.22 | +10.04 -34.50 / +10.09 -34.14 |
| the kick's width at its port (ps) | 100.73 / 101.27 | 128.65 / 129.18 | 80.18 / 80.67 |

The extraction's wiring (about 42 fF more on each tank node) takes the free-running frequency at
the same codes down by 0.51 to 0.53 %, moves the kick's zero 3.0 to 3.6 ps earlier and weakens its
delaying lobe by 5 to 9 ps; the switch's pull is the same within 0.8 ps (notes/inj-pair-layout.md,
attempt 5).

## The two-zero scan on the current injection

`signoff sim signoff/onilck.toml model --corner typical -j 1` on the tree of 59474e0 (a copy, the
8-pulse coarse run, the fit over +-25 ps, relock at 16 phases) and on the tree of d485d05 (this
scan: 7 + 7 pulses, the fit over +-30 ps, the frequency runs in one process, relock at 32 phases),
both with bank_inj's current injection (one stable zero; the switch not yet in), the extracted bank,
this machine shared with other work (model estimates):

| | 59474e0 | d485d05 |
|---|---|---|
| pull scanned at; calibrated: bank, DAC, trim | 32, 94; 32, 93.79, 16 | 32, 94; 32, 93.82, 16 |
| a0; slope at the zero (cubic fit); pull range | 278.16 ps; 0.391 | 278.04 ps; 0.375; -64.4 to +40.8 ps |
| z0_s (trim 16); injection phase offset; beta there | -1.66 ps; -1.78 ps; 0.394 | -1.53 ps; -1.33 ps; 0.377 |
| track_bw, relock, cold start | 10.15 MHz, 16 cycles (16 phases), 7.35 us | 9.60 MHz, 19 cycles (32 phases), 8.40 us |
| drift_bw, jitter | 63.38 kHz, 0.411 ps | 61.79 kHz, 0.415 ps |
| parameter decks; the whole bench (core-seconds) | 443.5; 644.2 | 440.7; 675.3 |

The slope at the zero moved mostly with the fit's window: on 59474e0's own samples the cubic over
+-30 ps reads 0.372 (notes/model-pull-fit-window.md). The 32 relock phases' cycles at d485d05: 2, 8,
7, 8, 9, 10, 11, 7, 12, 13, 13, 5, 14, 15, 15, 15, 16, 16, 17, 17, 18, 19, 8, 7, 6, 15, 6, 5, 5, 5,
18, 2 (RELOCK_PHASES_S in order; the worst at phase 21, 335.9 ps after the lock, slot 5).

## Temperature

tools/temperature_drift.py --budget (outside CI) runs the tank deck (bank_inj and inj_pair
extracted) at fixed codes with a corner's devices and supply at 0 and 100 C, over the DAC's codes at
one bank: on the tree of 67aa7d2 with the varactor at W 84u the free-running frequency falls 1.16 /
0.76 / 1.20 % of f at code 96 at typical / slow / fast and 0.95 / 0.49 / 0.99 % at the search's
lowest landing (rtl/bank_search.sv's budget, notes/logic-search-dac-temperature.md). The logic
bench's drift cases ramp the law by each code's measured fall, linear in temperature about the
law's own (closedloop's drift); the model's own parameters are measured at each corner's single
temperature.

## What is not measured, or not right yet

- The switch's curve is taken as periodic in half a period (the fold): the real asymmetry between
  its two zeros (a few tenths of a ps in position, up to 3 % in slope in the scans of 82161de) is
  the model's error at the other zero.

- det_sigma_s is the bisection's resolution, not the latch's own noise.
- The law's bank capacitances are small-signal: 1.8 to 2.1 % high at bank 0, 0.2 to 0.3 % low at
  bank 63 (notes/model-law-error.md); near the pull point it is exact at the nine varactor codes.
- The pull is measured 6 to 9 periods after a pulse, not 16 (the loop's reference cycle), on the free
  tank with single pulses; the locked loop's pull far from lock differs (the agreement row,
  notes/loop-model-agreement.md). The curve is measured at one point and used at every code.
- h and D_buf are at the free-running amplitude; in lock the pulses raise it.
