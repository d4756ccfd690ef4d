# refd: the detector's zero moved by about 300 ps between corners

- Seen (`python3 benches/loop.py --corner C` at each corner on the tree of commit 49f7388, 30
  cycles, with its 6-stage refd of 311 ps): the locked div edge came 2.8 ps after refd at typical,
  203.4 ps before it at slow and 216.6 ps before it at fast. bb held one value at slow and fast, so
  the drift tracker would have walked the code to a rail over a long run (the 30-cycle lock rows did
  not show it).
- Cause: refd replicated only the pulse generator's delay; the buffer (about 226 ps) and the
  divider (about 588 ps) scale with the corner (slow/typical about 1.39, fast about 0.74) and had no
  replica, so their +323 / -215 ps fell on the detector's zero.
- First try (with div2_tspc already on the falling edge): a 28-stage chain of the same 1u/2u stages
  (about 1042 ps at typical). The zero followed the corners far better (+82 / +80 / +12 ps at
  typical / slow / fast), but the chain's 88 extra devices made the loop deck's run about 1.7 times
  slower.
- Fix: div2_tspc toggles on the falling clock edge (a half-period shift, after which one chain
  length fits the three corners), and refd is 18 stages, nine of them heavily loaded (3.8u/7.6u
  fan-out gates, about 75 ps a stage for four devices). Sign-off run of commit 65c0b94 (30 cycles): +25.8 /
  +10.3 / -34.4 ps; of commit 8a0f6f1 (26 cycles): +25.8 / +10.8 / -34.7 ps. Still open: that residual (signoff/pending, key refd).
