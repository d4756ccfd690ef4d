# Measurement conventions (onilck/meas.py, onilck/raw.py)

Facts measured with ngspice-45 on tests/cases/rc_pulse.sp (ideal R, C and sources):
- `write FILE v(in) v(a) i(vdd)` writes binary by default and ascii after `set filetype=ascii`; names
  come out as `time`, `v(in)`, `v(a)`, `i(vdd)` (and `frequency` for AC, with Flags complex and the
  scale stored as complex with zero imaginary part, which onilck/raw.py returns as real).
- A 1.2 V source feeding 1 kOhm reads i(vdd) = -1.2 mA: a supply that delivers power has a negative
  i(vdd). meas.power_mw returns -vdd * mean(i), here +1.44 mW.
- Binary and ascii files of the same run agree to the ascii file's 16 digits (max difference 4e-16).

Conventions of onilck/meas.py:
- Crossings are interpolated linearly between the two samples around the level; a rising one has
  v[k] < level <= v[k+1].
- Phase offsets run forward from each reference edge to the next rising clock edge, so they lie in
  [0, clock period). An offset that sits at the wrap reads near 0 and near 500 ps in turn, and the
  literal wander (peak-to-peak) is then about a period; wander_pp(..., period=500e-12) takes the
  delays modulo the period around their circular mean and reads the true spread.
- Spurs: no window; the FFT spans exactly n whole reference cycles (n >= 16) resampled with 1024
  points a reference cycle. Linear resampling of non-uniform time steps leaves a floor near -95 dBc on
  a clean 2 GHz trapezoid sampled at 0.5 to 2.5 ps (-295 dBc with uniform steps), far under the
  -40 dBc limit.
