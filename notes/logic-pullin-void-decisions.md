# PULLIN counted the held divider's decisions as the tank's

- Seen (the circuit, transistors: pulse_gen, div2_tspc, div8 and bbpd as onilck wires them, a 2 GHz
  clk_out, div_rst high for two reference cycles as PULLIN drives it): div_rstb falls about 0.33 ns
  after the reference edge at which pulse_gen's latch takes div_rst high, before refd samples, and
  the held divider reads low: bb is 0 at the two refd edges of each reset, whatever the tank does.
- Cause: ctrl_seq took those decisions as real ones. PULLIN resets the divider for two cycles every
  16; with the kick holding the tank on its retarding lobe (where a landing at DAC 96 leaves it)
  every real decision is 1, so each reset gave two sign changes and PULL_CHANGES (4 in 64 cycles)
  came after two resets with the tank still fast. ALIGN and POL then ran with the switch, the tank
  slipped, PULLIN's test read one sign, flipped pol, and the pull-in gear walked the DAC the wrong
  way; PULL_TESTS spent, FAST timed out, and the sequence repeated.
- Why the benches passed: the harness (onilck/closedloop.py) computed bb from the tank's phase at
  every edge, the divider's reset included. The model bench, the logic bench and the cold-start
  sweeps all used it.
- Harness mended: at an edge at which pulse_gen's latch takes div_rst high (the logic drove it high
  after the edge before) the decision is 0 (trace key held). A second harness fault found on the
  way: a cycle with two div edges whose second rise fell at the cycle's last picosecond, where
  every fall is driven, gave a rise and a fall at one instant, no edge for the logic; at 1.1 % of f
  above the target three such cycles in a 256-cycle window made the bank search read 256 for 259
  edges and end two codes from its rule (bank 29 where the rule is 31: the typical law at the
  landing sweep's eighth scale, 21.08 us to lock). Such a rise now comes at the next cycle's start
  (closedloop.div_pulses, tests/test_closedloop_div_release.py).
- The bench rows (signoff/onilck.toml, the model bench's sweep, onilck/startsweep.py):
  cold_start_phases, cold_start_landings, cold_start_sweep_locks, relock_landings. On the tree of
  cb555d0 (the harness mended, the RTL not yet; `signoff sim signoff/onilck.toml model --corner C
  [--out DIR]` at each corner): at slow and fast the model bench's own cold start never locked
  (NoLock: slow at bank 26, DAC 109; fast at bank 35, DAC 78), every model row unmeasured; at
  typical the sweep's rows missed: 2 of 16 start phases and 5 of 8 landings never locked (the
  rows 40 us, 7 starts), one landing 22.26 us, and relock_landings unprinted (five landings
  without a lock, one not relocked at one of 32 phases).
- tools/coldstart_sweep.py --seeds 16 (both starting polarities) on the cases' parameters (the
  model bench runs of db26136, build/sweep_params/CORNER/ from tests/cases/logic_coldstart_CORNER.json),
  with the mended harness and the RTL of cb555d0 (--rtl, a copy of its rtl/): 42 of 96 over
  20 us and 7 never locked; typical worst 20.15 us (2 over 20), slow every run over 20 us (1 no
  lock), fast 8 over 20 (6 no lock).
- Fix (rtl/ctrl_seq.sv, bb_void): div_rst_d, div_rst_q one edge ago; where it is high the
  decision read the held divider. PULLIN's and FAST's runs skip such a decision (it neither ends
  nor lengthens a run, nor changes its sign), and the window of PULL_CHANGES counts 64 decisions,
  not 64 cycles (PULLIN's spans 73 cycles, FAST's, with no resets, 64). The tracker holds on a void
  decision too (onilck_ctrl); in PULLIN it was held around each reset already, so this reaches only
  the one void decision at SLOW's first cycle after track_start from a state without injection
  (the loop deck's prepared start). ALIGN's and SLIP's voids fall before their first counted
  decision (POL from ALIGN's seventh cycle, SLIP's reading from S_RD0), and a return through RELOCK
  goes to ALIGN or to PULLIN, which now skips them.
- First cut: the skip alone, with the window still 64 cycles. The same sweep on the model bench's
  parameter files of this tree (build/run/CORNER/) locked every start, but 4 of the 32 at typical
  ran PULLIN to PULL_MAX (18.78 and 19.27 us): the tank held at the chosen zero in a limit cycle of
  the pull-in gear, its decisions changing sign every 16 cycles, which a window of 56 counted
  decisions saw as 3 changes at some alignments. A window of 64 decisions: worst 13.23 us there.
- After (the same sweep on the cases' parameters, the tree with the fix): 96 of 96 locked, mean
  13.98 us, worst 16.65 us (slow, seed 13, from pol 1), none over 17 us; typical 14.83 / 15.65,
  slow 14.70 / 16.65, fast 12.40 / 13.24 us (mean / worst); every run locked at pol 1.
- Logic bench (`python3 benches/logic.py`, the whole bench, the fix in): failures = 0, 84 cases,
  0 unknown bits, 14 listed checks of 10 cases. Two cases moved: slip_brake_fast's second stand-in
  kick (half a tank period as RELOCK is entered) now moved a return that comes back at the other
  zero by itself to the chosen one, so no slip after the return was read (a miss with nothing to
  read): the kick is left out and the case reads the zero choice's own slip; track_locked_typical's
  flags2 (FLAGS2 0 where 0x2 was read): SLOW's time-out and lock_detect's run of 4095 equal
  decisions come in the same cycle, and which is seen depends on lock_detect's last decision
  before the track_start write; listed, with its cause (tests/cases/listed_misses.txt).
