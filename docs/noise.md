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

## Figures (the sign-off run of 6c4054e; model estimates, parameters from transistor runs)

The model bench of the sign-off run of commit 6c4054e (`.ci/run` on a fresh clone; `signoff run
signoff/onilck.toml`, bench model at each corner): the noise sources at the landing codes of each
corner's calibration (bank 32, DAC 92 / bank 27, DAC 84 / bank 36, DAC 85), bank_inj's extracted
netlist, the other blocks schematics with estimated wire loads; beta is the pull's small-signal step
at the lock point that calibration reached. The per-source jitter terms were read from that run's
noise.json and model_params.json with onilck.model.jitter (docs/plot_noise.py's computation).

| figure | typical | slow | fast |
|---|---|---|---|
| f0 of the free tank | 2.00033 GHz | 1.99991 GHz | 1.99702 GHz |
| Γ_rms at outp / outn (fit) | 0.285 / 0.282 | 0.285 / 0.282 | 0.358 / 0.267 |
| Γ dc term outp / outn | +0.012 / −0.013 | −0.000 / −0.002 | −0.012 / +0.005 |
| Γ_eff,rms outp / outn (weighted by the white density) | 0.239 / 0.238 | 0.242 / 0.243 | 0.285 / 0.259 |
| q_max (C_p × V_peak) | 1.43 pC (3.34 pF × 0.429 V) | 1.32 pC (3.37 pF × 0.393 V) | 1.66 pC (3.36 pF × 0.494 V) |
| white current density at f0, mean over the cycle, outp / outn | 3.88e-22 / 3.91e-22 A²/Hz | 4.18e-22 / 4.22e-22 A²/Hz | 4.23e-22 / 4.20e-22 A²/Hz |
| current density at 10 kHz, mean, outp / outn | 6.7e-17 / 6.9e-17 A²/Hz | 6.8e-17 / 6.9e-17 A²/Hz | 7.7e-17 / 7.8e-17 A²/Hz |
| largest Aitken correction of a kick's shift | 156 fs | 81 fs | 103 fs |
| L_osc at 1 MHz / 10 MHz | −101.8 / −127.6 dBc/Hz | −105.8 / −131.7 dBc/Hz | −102.0 / −127.8 dBc/Hz |
| L_pulse (σ a pulse, r's slew) | −130.4 dBc/Hz (269 fs, 17.8 V/ns) | −128.7 dBc/Hz (326 fs, 12.3 V/ns) | −130.4 dBc/Hz (268 fs, 24.2 V/ns) |
| L_buf (σ an edge, slew) | −132.0 dBc/Hz (899 fs, 16.9 V/ns) | −137.0 dBc/Hz (500 fs, 10.6 V/ns) | −127.0 dBc/Hz (1600 fs, 25.0 V/ns) |
| beta at the lock point | 0.341 | 0.303 | 0.332 |
| jitter, 10 kHz to 62.5 MHz: in all (reference, oscillator, buffer, pulse generator) | 413.1 fs (204, 253, 225, 122) | 323.3 fs (190, 184, 125, 138) | 529.7 fs (201, 258, 400, 119) |

At typical the low-frequency excess through the dc term sets L_osc below about 10 MHz. The buffer's
term is largest at fast, where its σ an edge is largest; it rests on the buffer's DC point, not a
moving edge's crossing (Method, above), so it is the roughest of the four. The jitter row is the
results table's jitter (model estimate).

docs/phase_noise.png is from the model bench at typical of that run, made by `python3
docs/plot_noise.py RUN_FOLDER --out docs/phase_noise.png --run "..."` from the bench's run folder
(build/signoff/onilck/spec/model/typical: its noise.json and model_params.json): 413 fs rms in all
(reference 204, oscillator 253, buffer 225, pulse generator 122 fs; model, the drawn bank
extracted). The plot shows the four terms, the reference floor before the injection's low-pass
(−150 dBc/Hz × 16², −125.9 dBc/Hz), their sum and the integrated jitter, marked as an estimate.

The earlier table of this section (one run at typical, bank 32, DAC 28, on the work committed as
a9031bd, with bank_inj's schematic and the former current injection) and the plot of b0c59f2 (405
fs) are history, kept in this file's git history and not rerun.

## Checks made on the method (typical, bank 32, DAC 28, six kicks of a first schedule)

Run from the command line in the work committed as a9031bd.

- 80 fC against 40 fC: the first kick's shift scaled by 1.98 (linear within 1 %).
- 2.5 ps steps against 5 ps: the first kick's shift 3.5 % larger (the kicks' phases also moved, as the
  period differed by 0.1 ps); 10 ps steps gave 12 % less and a ±0.02 ps wiggle, so 5 ps is used.

## Not done

- The ISF with more kicks (24 a run at every corner); the settling of the slow mode (the buffer's
  coupling, about 2 ns) beyond what four to six periods and the extrapolation give.
- The pulse generator's and the buffer's later stages, and any flicker in their timing.
