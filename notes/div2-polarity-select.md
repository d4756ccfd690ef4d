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
