# The jitter estimate's noise sources (onilck/noise.py)

An estimate, always: ngspice has no periodic noise analysis and its devices are silent in transient.
The sensitivities come from noiseless transients with deterministic charge kicks, the noise from
`.noise` at bias points. `sources(run, bank, dac, f)` returns L_osc, L_pulse and L_buf (one-sided,
rad²/Hz, the single-sideband ratio) on the offsets f, for onilck.model's
L_out = |H|² N² L_ref + |H|² L_pulse + |1 − H|² L_osc + L_buf, with the intermediate figures.

## Method

**L_osc** ("A General Theory of Phase Noise in Electrical Oscillators", IEEE JSSC 1998, its 1/f² result).
- ISF: one transient (5 ps steps, trap) of two copies of the free tank, on one shared time grid,
  each with the netlist of onilck/tank.py's deck (coil, osc_core, bank_inj, varactor, dac_r2r,
  bias_beta, buf_cml2cmos into 0.5 pF of cap_cmim, div2_tspc's clock input). Copy a gets 24 kicks of
  40 fC (a 10 ps triangular PWL current, in the bench only), alternately into outp and outn, 4 to 6
  periods apart, with golden-ratio phase steps so that each node's 12 kicks spread over the cycle;
  copy b carries the same sources at zero amplitude. Each kick's shift is the settled difference of
  the rising differential zero crossings (Aitken's extrapolation of the last three crossings before
  the next kick when they converge geometrically), and Γ(θ) = −2π f0 Δt q_max / Δq (positive: a
  positive charge advances the phase). A three-harmonic Fourier series is fitted at each node.
- Sources: `.noise` (default solver, not KLU) at 16 points of the reference copy's last whole cycle,
  with outp and outn held at their values there by voltage sources and the two short-circuit noise
  currents read through current-controlled sources: S_p, S_n and S(i_p − i_n), hence the
  cross-density. Each bias point's own noise is the cyclostationary weighting.
- q_max = C_p · V_peak, C_p from an AC run of outp (outn held) at 2 and 4 GHz; it cancels in L.
- White part: W = ⟨Γ_p² S_p + Γ_n² S_n + 2 Γ_p Γ_n Re S_pn⟩ at f0; the excess over the f0 level at
  low frequency (flicker of the tail and its bias, the coil's and the bias network's low-frequency
  noise) goes through the ISF's dc term, each node's share taken coherently (its sign fixed over the
  cycle) and the two nodes combined with their measured correlation; L_osc = (W + D(f)) / (8π² q_max² f²).

**L_pulse, L_buf** (white timing noise: a noise voltage at a switching node over its slew, sampled
once a period T_s, the broadband part aliased: σ² = ∫ S_v df from 1/(2 T_s) up, over slew²;
L = (2π f0)² σ² T_s).
- Pulse: pulse_gen driven as in its block bench, ref held at the level that puts the input buffer's
  output r at vdd/2 (DC sweep), `.noise` at r; r's slew from a two-cycle transient. Only the input
  buffer's stages are counted (the later stages are larger); the DC point gives the two input
  stages their full static gain, so this is likely pessimistic.
- Buffer: buf_cml2cmos with its inputs held at vdd (the tank's noise is L_osc's), loaded as in the
  tank deck, `.noise` at clk_out at the DC point over clk_out's slew at vdd/2 in the ISF run's
  reference copy. The DC point is not a moving edge's crossing (clk_out sat at 1.13 V in the run
  below), so this too is a rough figure.

## Figures (schematic, estimated wire loads, bank_inj before it was drawn; an estimate)

The table: one run at the typical corner, bank 32, DAC 28 (the loop bench's preset for 2 GHz at
typical then), of `onilck.noise.sources` through docs/plot_noise.py's former `measure` command
on 2026-12-19, in the work committed as a9031bd, with the working tree's cells of that day, whose
divide-by-2 had gained a reset port that onilck/tank.py's deck did not yet connect: the run tied it
to vdd. Not rerun since; slow and fast were not run.

| figure | value |
|---|---|
| f0 of the free tank | 2.00223 GHz |
| Γ_rms at outp / outn (fit) | 0.292 / 0.264 |
| Γ dc term outp / outn | −0.013 / +0.011 |
| Γ_eff,rms outp / outn (weighted by the white density) | 0.238 / 0.207 |
| q_max (C_p 3.29 pF × V_peak 0.415 V) | 1.36 pC |
| white current density at f0, mean over the cycle, outp / outn | 3.78e-22 / 3.81e-22 A²/Hz |
| current density at 10 kHz, mean, outp / outn | 6.7e-17 / 6.9e-17 A²/Hz |
| largest Aitken correction of a kick's shift | 49 fs (of shifts up to about 0.6 ps) |
| L_osc at 1 MHz / 10 MHz | −104.5 / −129.9 dBc/Hz (white part alone −125.6 / −145.6) |
| L_pulse (σ 283 fs a pulse, r's slew 19.7 V/ns) | −129.9 dBc/Hz |
| L_buf (σ 312 fs an edge, slew 17.2 V/ns) | −141.1 dBc/Hz |
| cost of sources() | 83.3 core-seconds of ngspice (68 s wall, 2 processes) |

At typical the low-frequency excess through the dc term sets L_osc below about 10 MHz. With
beta = 0.3 as a stand-in (not the model bench's), onilck.model.jitter integrated that run's
sources from 10 kHz to 62.5 MHz to 323 fs rms (reference 189, oscillator 220, pulse generator 119,
buffer 78 fs).

docs/phase_noise.png is from the model bench at typical, `signoff sim signoff/onilck.toml model
--corner typical` on the tree of commit b0c59f2 (the noise sources at bank 36, DAC 113, where the
calibration lands, and beta 0.421 at its lock point; bank_inj's schematic with its estimated wire
loads, pulse_gen's RC-only pulse width): 405 fs rms in all (reference 232, buffer 224, oscillator
195, pulse generator 146 fs; model, schematic), made by `python3
docs/plot_noise.py RUN_FOLDER --run "..."` from that bench's noise.json and model_params.json. The
plot shows the four terms, the reference floor before the injection's low-pass (−150 dBc/Hz ×
16², −125.9 dBc/Hz), their sum and the integrated jitter, marked as an estimate. The sign-off run
of commit 1b60ef2 gave 404 fs (reference 233, buffer 224, oscillator 193, pulse generator 147 fs,
beta 0.423).

## Checks made on the method (typical, bank 32, DAC 28, six kicks of a first schedule)

Run from the command line in the work committed as a9031bd.

- 80 fC against 40 fC: the first kick's shift scaled by 1.98 (linear within 1 %).
- 2.5 ps steps against 5 ps: the first kick's shift 3.5 % larger (the kicks' phases also moved, as the
  period differed by 0.1 ps); 10 ps steps gave 12 % less and a ±0.02 ps wiggle, so 5 ps is used.

## Not done

- Slow and fast corners; the ISF with more kicks; the settling of the slow mode (the buffer's
  coupling, about 2 ns) beyond what four to six periods and the extrapolation give.
- The pulse generator's and the buffer's later stages, and any flicker in their timing.
