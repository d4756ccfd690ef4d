# buf_cml2cmos: systematic duty offset from the final stage's p/n ratio

- Seen: with the final inverter at n 36u, p 72u, nominal duty_pct was 50.41 to 50.78 at every corner
  and amplitude (benches/blocks/buf_cml2cmos.sp), a systematic offset that uses a fifth of the
  margin before mismatch. p 60u moved it to 48.56 to 49.63 %: the balance of out's rising and
  falling edges into 0.5 pF sets the duty at vdd/2, about 0.1 % a micron of p.
- Fix: p 68u (by interpolation), n 36u.
- After: typical 50.00 to 50.11 %, slow 49.99 to 50.14 %, fast 50.21 to 50.25 % over 0.2 to 0.6 V.
