# refd's nominal delay: the detector's zero outside the trim's reach at the slow corner

- Seen: the model bench's measured detector zero (benches/model.py; z0 from the block delays of
  onilck/params.py) at trim code 16 was +48.9 / +92.8 / +22.8 ps at typical / slow / fast, with
  refd's p stages at a 3.8u fan-out and the first differential buffer. The trim reaches +51 / +70 /
  +37 ps above code 16, so at slow the calibration ran the trim to its rail (code 31) and left the
  injection phase offset at +17 ps; the logic around the model locked at 25.5 us there.
- Cause: refd's chain had been fitted to the old loop's lock points, which sat tens of ps from the
  zero-pull point (the drift was not tracked out), and the buffer changed since. A positive z0 is a
  refd that comes too early against div's position at the zero-pull point.
- Fix: the p stages' fan-out to 4.2u (p7 4.07u), about +36 ps at typical (a scratch run of refd
  alone gave +54 ps for 4.4u). The zero at code 16 is now +0.3 / +21.1 / -13.5 ps (`python3
  benches/model.py --corner C` at each corner on the tree of commit a9031bd, 2026-12-19), 0, +4 and
  -5 codes from the middle.
- The trim's step still scales with the corner (3.7 / 5.1 / 2.7 ps); the calibration measures it
  in place, so that costs range, not accuracy.
