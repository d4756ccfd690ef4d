# Logic harness: a div edge before the divider's retimed release read as a reference loss

- Seen: the case lossoflock_restart_slow (the slow corner's parameters, seed 6) ended with
  FLAGS.ref_loss_seen set, though its scenario stops no reference, and its first INJOFF lasted 25
  cycles, not 16 (a reference loss in INJOFF starts it again). Cold starts from the command line
  through closedloop.run (coldstart scenario, max_cycles 90, the parameters of the cases
  coldstart_typical, _slow and _fast, seeds 1 to 16, on the tree of beb91e2): 6 of the 16 at slow
  (seeds 6, 8, 10, 11, 13, 16) showed both, none at typical or fast.
- Cause: the harness (onilck/closedloop.py) gave the logic a div edge in the cycle after the logic
  drove div_rst low, while pulse_gen still holds the divider (it retimes the release to the next
  reference edge), at the divider's stale alignment (the model's divider aligns only at that next
  edge). At every release one such edge came. At the first release after reset it left an
  irregular first interval (about two reference periods at slow, seed 6), which holds two of the
  reference's toggles and so shows no change; with ref_loss's first samples after its reset, which show none either,
  that made LOSS_N (4) div cycles without a change, and ref_lost rose. At later releases the
  extra edge costs ref_loss one sample and no count reads it.
- Fix: no div edge while the release waits for the next reference edge (closedloop.py, Loop.cycle);
  the trace carries div_edges, the edges of each cycle. tests/test_closedloop_div_release.py asks
  for no edge in every release's cycle of a cold start's BIAS, INJOFF and first PULLIN, about one
  a cycle after each release, and no reference loss in the first INJOFF at slow, seed 6; the
  second fails on the harness before the fix (the first reads div_edges, which came with it). After it the 48 cold starts above show neither (the
  tree of 9fb46b5), and the logic bench (`signoff sim signoff/onilck.toml logic --corner typical`
  on 9fb46b5, against the same on beb91e2) read every case as before but lossoflock_restart_slow:
  FLAGS 0x20 where it read 0x60, locked again 2262 cycles after the step where it read 2415.
- The RTL was not changed. In silicon the divider's first edge comes at its slot after the
  retimed release, so the first intervals are regular. ref_loss's first samples after its reset
  still show no change for two div cycles, and a third when the first sample of the reference's
  toggle reads 0; one natural interval without a change next (two toggles in one div period, or
  none: about one in 37 div cycles at slow's law at bank 32 and DAC 96, 2.60 % below f_ref, one in
  39 at fast's, 2.66 % above; one in 519 at typical's) would then raise ref_lost at start-up,
  which only restarts INJOFF and sets FLAGS.ref_loss_seen. That is a reading of rtl/ref_loss.sv,
  not a run; no bench reads it.
