# The reference spur of the locked loop: where the 125 MHz pattern comes from

- Seen: spur_dbc -31.7 typical, -34.1 slow, -30.4 fast in the sign-off run of commit 49f7388, every
  corner locked (wander 0.37 to 1.25 ps). The specification asks for -40 dBc.
- Read off that run's typical raw file (the last 16 reference cycles; each rising edge's deviation
  from a straight line through them, averaged by its position among the 16 tank cycles of a
  reference cycle, position 0 holding the pulse):
  - tank zero crossings (v(outp) - v(outn) rising): -14.9 ps in the pulse's own cycle, -3.6 in the
    next, then +0.9 to +3.4 and a steady fall of about 0.6 ps a cycle to -2.0: 18.3 ps peak to peak;
  - the tank's peak-to-peak amplitude: 1.86 V in the pulse's cycle, 2.05 V after it, relaxing to
    1.58 V over ten cycles (the current pulse lands near the voltage peak, where it adds amplitude);
  - clk_out minus the tank crossing (the buffer's delay): 31.1 ps peak to peak, shortest (-16.7 ps)
    in the cycle of the largest amplitude: the buffer turns the amplitude pattern into edge timing;
  - clk_out: 25.3 ps peak to peak, which gives about -30 dBc.
- Cause: both parts come from the amplitude kick of a current pulse at the voltage peak (the stable
  point of current injection), once through the tank's own amplitude-to-phase conversion and once
  through the single-ended, amplitude-sensitive buffer. A pulse strong enough for lock (3 pC, a pull
  of about 0.3 a cycle) makes the kick large.
- Not fixed. Directions, none tried yet: a buffer that slices the differential zero crossing with
  high gain (a CML first stage), so that its delay barely depends on amplitude; an injection that
  acts near the zero crossing (where the tank's amplitude is insensitive) rather than at the peak;
  and the residual injection phase offset, which adds a sawtooth (notes on refd in docs/timing.md).
