# div2_tspc's polarity select (pol): the cell before it, and the forms tried

- The cell before the select (commit 59474e0) had one clock inverter (2u/4u) ahead of the TSPC
  flip-flop and counted clk's falling edges only. Its figures (benches/blocks/div2_tspc.sp, ngspice
  outside signoff at each corner, schematic), as its header gave them:
    Measured (benches/blocks/div2_tspc.sp, clk from two kit inverters fed by 30 ps edges, q into div8,
    rstb from a kit inverter; delays from clk's falling edge at vdd/2):
      typical: top speed 6.5 GHz (divides correctly from 2 GHz up to it, 0.5 GHz steps); at 2 GHz clk fall ->
               q rise 101.1 ps (the edge div8 uses), q fall 158.8 ps; supply 144 uA at 2 GHz; in reset q
               stays below 0.023 V; release set-up -7.9 ps (rstb may rise at vdd/2 up to 7.9 ps after
               a falling clk edge and that edge is still the first counted; q then rises 149.2 ps after it).
      slow:    top speed 4.5 GHz (divides correctly from 2 GHz up to it, 0.5 GHz steps); at 2 GHz clk fall ->
               q rise 139.8 ps (the edge div8 uses), q fall 220.0 ps; supply 134 uA at 2 GHz; in reset q
               stays below 0.019 V; release set-up -8.3 ps (rstb may rise at vdd/2 up to 8.3 ps after
               a falling clk edge and that edge is still the first counted; q then rises 220.1 ps after it).
      fast:    top speed at least 8.5 GHz (the sweep's end; 0.5 GHz steps from 2 GHz); at 2 GHz clk fall ->
               q rise 76.3 ps (the edge div8 uses), q fall 117.8 ps; supply 155 uA at 2 GHz; in reset q
               stays below 0.032 V; release set-up -8.9 ps (rstb may rise at vdd/2 up to 8.9 ps after
               a falling clk edge and that edge is still the first counted; q then rises 111.2 ps after it).
      clk input capacitance (AC at 1 GHz, idle copy, typical): 8.6 fF at 0 V, 7.5 fF at vdd.
- Forms tried for the select (an exploratory copy of the bench's clock stand-in and loads: 2 GHz,
  q into div8, 26 cycles; delay from the counted clk edge to q's rise at vdd/2; ngspice outside
  the bench, schematic):
  - clock inverter, then an XOR of its output and pol (switched-rail inverter and pass gate), then a
    2u/4u inverter to ck: 183.7 ps (pol 0) and 164.5 ps (pol 1) at typical, 19 ps apart, the
    slowest of the three (three stages ahead of the flip-flop).
  - an XNOR of clk itself and pol (no clock inverter ahead of it): 116.8 ps in both states at typical
    (pass gate 2u, rail buffers 8u/16u), the shortest, but with pol = 1 the pass gate hangs ck's
    load on clk: 25.9 fF at vdd against 11.3 fF with pol = 0 (AC at 1 GHz), against 7.5 fF before
    the select; and its pol = 1 path passes clk's own edge, so the two states part as clk's edge
    slows (1.5 ps apart with the stand-in's 30 ps edges, 4.1 ps with 62 ps edges, pass gate 1.5u).
  - the clock inverter, then an XNOR of its output and pol (the form kept): 0.1 / 0.1 / 2.4 ps apart
    at typical / slow / fast with pass gate 2u and rail buffers 4u/8u; -0.2 / 0.0 / 2.1 ps with pass
    gate 3u and rail buffers 8u/16u (kept), 1.9 ps at typical with 62 ps clk edges; the delay about
    150 ps at typical, about 50 ps longer than the cell before the select, in both states.
- What the kept form costs the timing (not yet acted on): its clk -> q rise is 148.2 / 206.3 / 108.6
  ps (typical / slow / fast, pol = 0; benches/blocks/div2_tspc.sp on 2a7ce72) against 101.1 / 139.8 /
  76.3 ps before, so div's locked edge comes about 47 / 66 / 32 ps later. refd's trim reaches only
  +49.8 / +67.6 / +36.5 ps above code 16 (pulse_gen's bench, docs/timing.md "Measured figures"), so
  at code 16 refd now sits about that far early and the trim's upper range is nearly used up: refd's
  replica chain wants lengthening by about that delay (a pulse_gen change). The div8 bench and the
  loop were not rerun with this cell.
- A slip met on the way: the bench's first run with the pol = 1 sweep printed no pol = 1 delays and
  equal input capacitances in both states. Cause: in an ngspice control block, a vector first made
  with `let` after an analysis lives in that analysis's plot and is gone after the next one, and
  `let const.name = v(node)[0]` makes nothing; the AC runs' `alter ... = $&const.vsup` then had no
  value. Fix: every result vector defined before the first analysis, and the AC points set by
  parameters (alterparam cdc, cpol) and reset.

## The select's sense swapped (commit 12ace53)

- What changed: in the four select devices Xsn/Xsp/Xtn/Xtp the rails and gates polt and polb were
  exchanged, nothing else. Now pol = 0 counts clk's rising edge (the switched-rail inverter drives
  ck = clk) and pol = 1 the falling edge (the pass gate passes clkb); before, pol = 0 counted the
  falling edge through the pass gate and pol = 1 the rising edge through the switched-rail inverter.
- Why: with the switch injection the tank locks near its rising differential zero crossing (about
  19 ps before it), a quarter period from where the former current injection locked. With the
  counted edge on clk_out's rising edge the detector's zero (refd) and the divider's release both
  sit where they were designed for pol = 0. With the former sense the model bench's detector zero
  at trim code 16 was -245.6 / -231.6 / +245.9 ps at typical / slow / fast, half a tank period off.
- The bench (benches/blocks/div2_tspc.sp) follows: pol = 0 is timed from clk's rising edge, pol = 1
  from its falling edge, mismatch = pol 1 less pol 0 as before (so its sign now reads the other way
  round: it was switched-rail path less pass-gate path, now pass-gate path less switched-rail path).
  The reset's held level and release set-up are now measured in both states, each against its own
  counted edge.
- Figures before (commit 2a7ce72, the former sense) and after (commit 04a94db, the bench of the
  present sense on the same devices; `make bench-div2_tspc` at typical, ngspice -b on a copy with
  the slow or fast corner's include), schematic. Each state of the former sense is the same circuit
  as the other state of the present one, so the figures nearly trade places:
  | figure (typical / slow / fast) | former sense, 2a7ce72 | present sense, 04a94db |
  |---|---|---|
  | counted edge, pol = 0 / pol = 1 | clk fall / clk rise | clk rise / clk fall |
  | clk -> q rise, pol = 0 | 148.2 / 206.3 / 108.6 ps | 146.96 / 204.85 / 109.84 ps |
  | clk -> q rise, pol = 1 | 146.9 / 204.7 / 109.8 ps | 148.20 / 206.28 / 108.58 ps |
  | mismatch (pol 1 less pol 0) | -1.35 / -1.58 / +1.18 ps | +1.24 / +1.43 / -1.26 ps |
  | q fall, pol = 0 / pol = 1, typical | 204.8 / 203.9 ps | 204.1 / 204.7 ps |
  | top speed, pol = 0 | 5.0 / 3.5 / 7.5 GHz | 6.5 / 4.5 / at least 8.5 GHz |
  | top speed, pol = 1 | 6.5 / 4.5 / at least 8.5 GHz | 5.0 / 3.5 / 7.5 GHz |
  | supply at 2 GHz, pol = 0 / pol = 1, typical | 186 / 213 uA | 213 / 186 uA |
  | held q in reset, pol = 0 | 0.019 / 0.017 / 0.024 V | 0.021 / 0.018 / 0.028 V |
  | held q in reset, pol = 1 | not measured | 0.019 / 0.017 / 0.024 V |
  | release set-up, pol = 0 (q after the edge) | -48.3 / -61.3 / -36.7 ps (216.0 / 246.8 / 161.7 ps), against clk fall | -53.6 / -72.6 / -41.9 ps (214.5 / 299.2 / 149.2 ps), against clk rise |
  | release set-up, pol = 1 (q after the edge) | not measured | -49.0 / -66.1 / -36.7 ps (257.0 / 326.4 / 162.8 ps), against clk fall |
  | clk input capacitance at 0 V / vdd, both states | 8.64 / 7.54, 8.33 / 7.29, 8.91 / 7.78 fF | the same to 0.01 fF |
- A slip met in the bench: the release bisection counted the edge as the first counted one only
  when q rose within 250 ps of it. Near the boundary the flip-flop resolves slowly, and q's rise
  then comes later than the steady clk -> q: 257.0 ps at typical and 326.4 ps at slow after the
  edge with pol = 1 (the pass gate), so the 250 ps window had cut the set-up short in that circuit
  state (pol = 0 of the former sense): -48.3 against -49.0 ps now at typical, -61.3 against -66.1 ps
  at slow, -36.7 ps at fast in both. Fix: the window is 400 ps (the
  next counted edge's q rise comes 500 ps plus a clk -> q delay after it), and a run with no q rise,
  no counted edge or no release fails or counts as late instead of keeping a stale measurement.
