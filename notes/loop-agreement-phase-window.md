# Loop bench: the agreement read on the crossing under the pulse (23 % at fast)

- Seen: with the switch injection the loop bench at fast read agree_pct 23.07 % against the limit of
  20 % (`signoff sim signoff/onilck.toml loop --corner fast` on the tree of commit 228b4ca, the
  drawn bank extracted; 23.6 % on the switch commits' tree e1c13b1); slow read 4.16 %. The
  transistors' phase fell from -102.4 to -56.2 ps at the first pulse where the model fell from
  -103.1 to -79.8 ps, and each later step was larger too.
- Cause: the transistors' phase was read at the first clk_out rising edge after each reference edge.
  At fast that edge comes from the tank's rising crossing under the pulse (the pulse's centre 12 ps
  after it, clk_out's edge about 250 ps of buffer delay later), which the switch moves while it
  conducts by more than the net shift that the pulse leaves once the tank has settled; the model's
  phase (its step e' = e - P(e) + d) is the net one, measured by the pull scan on the crossings 4 to
  1 periods before each pulse (onilck/params.py, WINDOW). At slow the edge read came from a
  crossing 370 ps before the pulse, clear of it, so slow agreed. (The same crossing's move is what
  period_error reads: notes/loop-period-error.md.)
- Fix: the loop bench reads the transistors' phase as the scan reads it
  (loopdeck.delays_before_pulses: the tank's rising differential crossings 4 to 1 periods before
  each pulse, carried to the pulse's period at the tank's period, less the pulse's reference edge),
  and its injection phase offset against the zero it locks at. Recomputed from the raw files of the
  runs above with the same model parameters (their model_params.json): agree_pct 9.65 % at fast
  (23.07 before) and 4.48 % at slow (4.16); the first pulse's step -100.5 to -70.9 ps against the
  model's -101.2 to -77.6 ps. The limit is the same; what is compared is now the same quantity on
  both sides.

## The start's side: 37.5 % at slow next to the unstable zero

- Seen: with the phase read before the pulses and the deck at the zero of the model's calibration
  (the pol 1 zero at slow), the loop bench at slow read agree_pct 37.54 % (`signoff sim
  signoff/onilck.toml loop --corner slow` on the tree of commit 40b8a31): the start was +100 ps,
  the side from which the model settled more slowly (28 cycles), and the model left it at 2.3 to
  3.5 ps a cycle where the transistors left it at 5.7 to 10 ps (the transistors 99.6, 93.9, 87.0,
  78.4 ps; the model 100.1, 97.8, 95.0, 91.5 ps), then both settled alike, four cycles apart.
- Cause: at slow the pull curve's unstable zero on that side lies at about +85 to +110 ps (the
  folded scan's samples: +3.2 ps at +74.8 ps, -3.8 ps at +97.7 ps, -12.7 ps at +120.1 ps), so the
  start sat within some 15 ps of it, where the time to leave grows without bound as the start
  nears it and is set by where a chord between two scan samples 35.7 ps apart puts that zero.
- Fix: the start's error (still 100 ps) on the side from which the model settles sooner, of those
  from which it comes back to the zero it left. On the other side, at slow, the same design read
  4.16 % (the run of 228b4ca, start -100 ps, read on the crossing under the pulse) and 4.48 % read
  before the pulses.
