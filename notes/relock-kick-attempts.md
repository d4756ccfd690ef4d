# Relock with the kick: the attempts

The relock row (relock_cycles, the blocks page's definition: notes/relock-definition.md) with the
kick (inj_pair) pulling in RELOCK, the switch everywhere else. Every figure below is the model
bench run outside signoff, `python3 benches/model.py --corner C` at typical, slow and fast, on the
tree named (the model's parameters measured in that run from transistor runs of the blocks:
bank_inj extracted, the others schematic with estimated wire loads; the relock is the model's, the
worse of the held-codes grid of 0.5 ps and the logic around the model at 33 phases).

## Attempt 1: the kick where the sequencer's RELOCK selects it (tree of 461a2cb)

- Tried: kick_st = PULLIN or RELOCK (rtl/ctrl_seq.sv), RELOCK_N 16, inj_pair's tail 96u. The
  sequencer takes a loss two to three edges after the reference's return (the loss's toggle
  through two flip-flops into clk), so the first three returning edges gave the switch's pulse and
  the kick came from the fourth (returning pulses 3 to 18, counted from 0).
- Gave: relock 23 / 35 / 27 cycles at typical / slow / fast (share over 24: 0.0 / 0.8 / 0.3 %);
  the logic's worst 23 / 25 / 26; no phase left at the other zero, no slip; cold start 13.59 /
  15.59 / 15.56 us.
- Found: the switch's first pulses move a returning tank toward the switch's zero nearest it, and
  the switch's other zero lies where the kick's unstable zero is (60.9 ps at slow, half a period from
  the chosen zero less the curve's asymmetry). Phases that those pulses leave next to the kick's
  unstable zero escape slowly, and the definition leaves out only the phases within 1 ps of an
  unstable zero of the curve acting at the return, the switch's. A phase that the switch's pulses
  put on the kick's unstable zero would never relock: the row can be met only with the kick from the
  first returning edge.

## Attempt 2: the switch held off until the sequencer takes the loss (tree of ad12db3)

- Tried: onilck_ctrl selects the kick from the loss's detection (ref_hold, the div domain) in the
  states that return through RELOCK, and drives inj_hold, with which pulse_gen holds the switch's
  pulse off after its flip-flop; RELOCK_N 14. A reference that stops low leaves pulse_gen's
  flip-flops on the enables from before the loss, so the first returning edge gave no pulse, the
  kick came from the second (returning pulses 1 to 16).
- Gave: relock 21 / 26 / 24 cycles (share over 24: 0.0 / 0.3 / 0.0 %); the unstable zero left out
  at 25.2 / 59.3 / 45.5 ps.
- Found: at slow the worst phases start next to the kick's unstable zero on the side of its weak
  lobe (+34 ps at most, against -49 ps on the other side: the kick's curve is not a sine), and
  travel about 310 ps to the stable zero through it; the hand-over to the switch then finishes the
  last tens of ps at the switch's slope (0.29 at slow).

## Attempt 3: the kick from the first returning edge, its tail at 120u (tree of db26136)

- Tried: inj_hold also holds pulse_gen's kick on after its flip-flop (ken = kenl OR inj_hold), so the
  first returning edge gives the kick even where the reference stopped low (returning pulses 0 to
  16, counted from 0); inj_pair's tail 96u -> 120u for slow's weaker lobe; RELOCK_N 14.
- Gave: relock 21 / 23 / 20 cycles at typical / slow / fast (the logic's worst 21 / 23 / 20, the
  grid's 21 / 22 / 20; share over 24: 0 at each), the unstable zero left out at 20.9 / 57.0 / 49.3
  ps; no phase left at the other zero, no slip; locked again 171 cycles after each return; cold
  start 15.43 / 14.13 / 12.28 us. The kick's zero lies 16.9 ps before the switch's chosen zero at
  typical (1.1 ps before it at slow, 3.5 ps after it at fast), so typical's row is the hand-over:
  the switch takes the last 17 ps after the kick's 17 pulses.
- The row is met at every corner on the model bench. The kick's span against the row (held_grid
  alone on the same parameters, 13 to 19 kicks): rtl/ctrl_seq.sv's header, "The hold after a
  return".
