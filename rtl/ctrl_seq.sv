// ctrl_seq: the start-up sequencer of onilck_ctrl, and lock, loss of lock and relock.
//
// States (the register STATUS[3:0] shows them):
//   0 IDLE    sequencer disabled (CTRL.seq_en = 0; clearing it stops the sequence in any state):
//             injection off, codes held (the slip's offset and step off), the divider running;
//             seq_en set again goes to BIAS
//   1 BIAS    from reset: BIAS_N cycles for the bias to settle; the divider held in reset
//   2 INJOFF  injection off, the divider released; INJOFF_N cycles for the tank to run free
//   3 BANK    bank search (bank_search), the DAC at SEARCH_DAC (96). The search ends on a code whose
//             frequency at SEARCH_DAC lies at or above the target and less than a bank step and
//             1/256 of f above it: the largest code at or above the target, or the one below it
//             where that code lies within 1/256 above the target and its 256-cycle count reads 256
//             (bank_search's header). So the DAC then lowers the frequency by up to a step and
//             1/256. SEARCH_DAC sets the tracking room left after calibration both ways: the
//             free-running frequency falls with temperature at fixed codes, and a calibration at
//             either end of 0 to 100 C must follow it: up from 96 after a calibration at 0 C at
//             the highest landing, down from the lowest landing after one at 100 C. With typical,
//             slow and fast devices at 1.14 and 1.26 V (the drift bench, transistors), counted to
//             codes 126 and 1 in % of 16 f_ref: downward +0.248 % at least (fast, 1.26 V); upward
//             +0.008 % at least (typical, 1.14 V) but for fast devices at 1.14 V, short by
//             0.064 %: there a calibration at 0 C at the highest landing rails the tracker at
//             100 C and the sequencer searches again (bank_search's header has the table,
//             notes/drift-budget-supply.md; the varactor's size is set for it,
//             circuits/varactor.sp). BANK_MAX
//             (4095) cycles without the search's end is a failed calibration (FAIL, FLAGS2[0]):
//             the longest search, every trial counted again up to 256 cycles, is 2726 cycles
//   4 PULLIN  injection on, the kick's (kick_st; below, "The two injections"), pol set to ZERO_POL at
//             the entry from BANK (the kick's one stable zero is the chosen one), a divider reset at
//             once and every 16 cycles (so that div's advance stays
//             within a few tank periods of the tank's phase and the detector reads the direction
//             the tank slips, or, held by the pulses, the sign of its phase), the pull-in gear
//             (GAIN_PULL). The two decisions that each reset voids (bb_void: the held divider reads
//             low) are skipped: they neither end nor lengthen a run, nor change its sign, nor count
//             in the window. When a run of at least PULL_RUN equal decisions ends, or the decisions
//             alternate (PULL_CHANGES sign changes within 64 decisions), PULLIN's polarity test (ALIGN
//             and POL, below): right ends PULLIN (FAST next), wrong flips pol and PULLIN goes on,
//             anything else goes on as it is. After PULL_TESTS tests in one start, the rule of
//             before: ALIGN and POL's test when the decisions alternate, or at PULL_MAX cycles
//   5 ALIGN   a div_rst pulse of two cycles with the tank locked (the analog retimes its release to
//             the next reference edge): div's edge falls in the detector's slot; tracker held; then
//             POL
//   6 FAST    drift tracking, fast gear (GAIN_FAST), FAST_N cycles at least, then until the
//             decisions alternate (as PULLIN's rule; at most PULL_MAX cycles); then SLIP if the tank
//             sits at the other zero than the chosen one, else ZCAL
//   7 ZCAL    detector-zero calibration (zero_cal): its DAC loop steps the tracker's code (the
//             bang-bang tracker held), its zero loop moves ztrim; inj_en follows its skips
//   8 SLOW    drift tracking: SLOW_FAST_N cycles in GAIN_MED (to centre the phase that the
//             calibration's gear left), then the final gear (GAIN_SLOW), until lock_detect passes;
//             after a return with the calibration finished, the final gear from the start (the codes
//             are the calibrated ones, held through the loss: a gear change at a fixed count would
//             leave a fraction of an LSB for the final gear to unwind). No lock within SLOW_MAX
//             cycles (4095) is a loss of lock (INJOFF, FLAGS2[1]). The lock monitor (lock_detect)
//             is off in SLOW's first cycle, so that every entry (track_start, an override's change
//             from LOCKED, a return) starts it clean, and SLOW takes its verdict only after that
//             cycle (lock_ok there still holds the verdict from before the entry)
//   9 LOCKED  locked = 1, the final gear; loss of lock goes back to INJOFF (a new bank search).
//             Entered after the medium gear (not after a return's final gear from SLOW's start),
//             the tracker's code is loaded with its mean over the lock monitor's two windows that
//             passed (trk_centre, drift_track's centre): locked means settled ("Locked means
//             settled", below)
//  10 RELOCK  after a reference loss: injection on, the kick's (the first returning edges, before the
//             sequencer has taken the loss, pull with the injection of the state the loss came in:
//             inj_q kept its value while clk was stopped, and the enables are not gated by ref_lost,
//             so the first returning edge pulls), codes and tracker
//             held RELOCK_N cycles (the tank settles through the pulses alone: RELOCK_N's reason is
//             below, "The hold after a return"), then ALIGN and POL, then the step that comes after a
//             polarity verdict (the slip, or the first calibration step not finished); PULLIN again
//             at once if the loss came before the pull-in had finished
//  11 FAIL    calibration failed: cal_fail = 1, codes parked (bank 32, DAC 64, ztrim 16, injection
//             off, the divider running); left only by reset, CTRL.restart or seq_en cleared (IDLE)
//  12 POL     the polarity select's test (below), codes and tracker held, injection on; then the
//             step after a verdict, or, the polarity found wrong, pol flipped and ALIGN (found wrong
//             at the chosen zero's polarity: SLIP at once); for PULLIN's test (15 cycles, below)
//             FAST when right, else PULLIN again
//  13 SLIP    the zero choice's slip (below): the tank moved by half a tank period to the chosen
//             zero by a DAC offset, or in the varactor's flat part a bank step; then ALIGN and POL
// (POL and SLIP are numbered 12 and 13 so that the states 0 to 11 keep their numbers: 14 of the 16
// codes of STATUS[3:0] are used.)
// The step after a polarity verdict (cont): SLIP when the tank sits at the other zero than the
// chosen one (pol != ZERO_POL) and a slip is left (SLIP_TRIES since the last start or return); else
// the first calibration step not finished since the last start (pull_done, fast_done, zcal_fin:
// FAST, then ZCAL); else SLOW. So a reference loss in any state (PULLIN, ALIGN, POL, FAST, ZCAL,
// SLIP, SLOW, LOCKED) is followed by every step that had not finished before it, before locked
// rises again (a loss in FAST or ZCAL used to go on to SLOW with the detector's zero never
// calibrated: offsets of -34.7 and -37.4 ps in the logic bench's cold start at typical).
//
// The two injections. The switch across the tank (bank_inj's XSW) pulls the tank's differential
// voltage toward zero at either of its zero crossings: its pull repeats every half tank period and
// has two stable zeros, so held codes leave a tank that returns after a reference loss at whichever
// zero is nearer, half the returning phases at the other one. The kick (inj_pair: the NMOS pair
// over its pulsed tail, which pulls charge from one tank node whatever the sign of the tank's
// voltage) repeats once a tank period and has one stable zero; pulse_gen places its pulse so that
// this zero is the switch's chosen zero (pol = ZERO_POL). The kick pulls where the tank may come
// from any phase: PULLIN (a cold start, a new search after a loss of lock) and RELOCK (a return,
// from its first edge: onilck_ctrl selects the kick from the loss's detection in the states whose
// loss comes to RELOCK, loss_kick, since a switch's pulse before the kick's first moves the tank
// toward the switch's other zero, where the kick's unstable zero lies);
// the switch holds the tank everywhere else (ALIGN, POL, FAST, ZCAL, SLOW, LOCKED, SLIP), since
// the spur and the period error are the switch's (it draws no common-mode charge and moves the
// tank's edges least at its zero). The hand-over at PULLIN's and RELOCK's end leaves the tank where
// the kick held it, within the kick's zero's distance from the switch's (pulse_gen's header).
// INJ.inj_ovr names one injection for every state (onilck_ctrl): with the switch named, PULLIN and
// RELOCK pull with the switch as before, and the zero choice below brings a tank at the other zero
// to the chosen one. With the kick the zero choice is a fallback: a pull-in or a return ends at the
// chosen zero, and SLIP is reached only through INJ's override naming the switch, a polarity
// verdict that noise makes wrong, or a catch in FAST or ZCAL.
//
// The zero choice. The switch across the tank locks it at either of two zero crossings half a tank
// period apart. At the pol = 0 zero the pulse sits on the tank crossing that makes clk_out's rising
// edge, and the switch moves that crossing (period_pp_ps 6.35 ps at fast there, 10.95 ps at slow:
// notes/loop-period-error.md); at the pol = 1 zero it sits on the falling edge's crossing and the
// rising edges, which the processor's flip-flops time, keep their period (1.92 / 4.22 ps at typical
// and slow in the sign-off run of 89f5975, both at pol 1). Which zero the tank meets is chance:
// the pull-in's walk, and the phase at which a reference returns. The sequencer reads it from the
// polarity test (the polarity at which div is in the detector's slot names the zero: 250 ps against
// the trim's reach of +-40 to +-57 ps, so the reading does not depend on the corner) and moves the
// tank to the chosen one, ZERO_POL = 1, after pull-in (at FAST's end, with the DAC centred), after
// a return (at POL's verdict) and after a loss of lock (a new start). Means chosen: a half-period
// slip of the tank by a frequency offset. It is logic only: the tank's phase moves through its own
// frequency and the pulses, cycle by cycle, and no output is switched (whether clk_out's buffer
// keeps every edge through a slip is not read by any bench: the transistor loop starts at the
// chosen zero).
// An output polarity select ahead of the buffer was the other way: it needs a changeover retimed
// in the 2 GHz domain to be glitch-free, in the buffer whose duty and timing noise the rows hold,
// and it would still step clk_out's phase by half a period in one cycle.
// The slip (SLIP): entered in one place (slip_go: POL's verdict wrong at the chosen zero's
// polarity, POL's verdict right at the other's, FAST's end at the other's), where pol is set to
// ZERO_POL, the divider realigned (div_rst as ALIGN's) and the slip's state cleared (its count,
// its brake, its doubling); with the tank still at the other zero, div sits half a tank period
// from refd, so SLIP_M (5) decisions read one sign: 1 (div early) means the counted edge must come
// later. The DAC is offset by SLIP_K (12) codes (slip_off, added in drift_track's output register
// to the tracker's held code) the way that moves it toward the slot: down (lower frequency) for 1,
// up for 0. At the landing codes (bank 34 DAC 93.4, bank 29 DAC 89.9, bank 38 DAC 78.9 at typical,
// slow and fast: the sign-off run of e645b61) the measured laws (the logic cases' parameters, the
// model bench's runs of b29ff13) give 12 codes -0.41 to -0.46 % of f down and +0.41 to +0.48 % up,
// a drift of 33 to 37 and 33 to 39 ps a reference cycle, against the pull curve's largest pull of
// 22 to 29 ps one way and 6 to 11 ps the other (the same curves, folded to one half period), so the
// tank slips past its pull range and on. In the varactor's flat part (the tracker's code below
// FLAT_CODE, 60: trk_low) 12 codes give 0.06 to 0.10 %, 5 to 8 ps a cycle at codes 17, 6 and 19
// (the lowest codes the logic bench's cooling ramps reach), inside the pull range: the tank would
// not move. There the slip steps the bank by one code instead (slip_bk, in bank_q), 0.48 to 0.64 %
// of f, 39 to 51 ps a cycle at those codes, and no bank code is at an end at any landing (29 to
// 38); with no room at an end the DAC's offset is used. While it moves the trim sits at the end
// that the counted edge meets first (probe: code 0 for a slip down, 31 up), so the decision turns
// up to the trim's reach before the new zero's detector zero; on the turn a DAC offset is reversed
// for SLIP_BRAKE (3) cycles, which takes back what the DAC's output filter (a lag of 31 to 44 ns, 4
// to 5.5 reference cycles) still holds after the decision's one-cycle latency (without it the tank
// ran on by up to 98 ps, 27 ps short of slow's unstable zero), then it is removed; a bank step has
// no filter and is removed at the turn. ALIGN and POL then test the new zero. No turn in SLIP_MAX
// (192) cycles doubles the offset (or the step, where the bank has room) once; a second time-out
// gives up to the test, which decides again (a failed slip leaves the tank at the other zero, the
// test reads the chosen polarity wrong, and SLIP comes again, up to SLIP_TRIES). Beyond SLIP_TRIES
// the sequence goes on at the zero it has and POL_RD[7] (zero_miss) says so; no case of the logic
// bench reads zero_miss. With CTRL.ztrim_ovr there is no choice (no test either); with POL.pol_ovr
// the chosen zero is the held polarity's (chosen), and a tank found at the other zero slips to it. A
// reference loss during a slip holds the codes without the offset and the step (onilck_ctrl's
// ref_hold), and the return goes through RELOCK with both cleared.
// What it costs: a slip takes 25 to 29 cycles and its ALIGN and POL 25 more, so a cold start whose
// pull-in ends at the other zero takes about 53 cycles (0.42 us) longer (the model bench on the
// tree of 4737cc4, the slip by the DAC's offset as this tree keeps it outside the flat part). With
// the switch pulling in RELOCK (INJ's override naming it), a return that the held codes leave at
// the other zero is back at the chosen zero for good 84 / 85 / 86 cycles after its first edge at
// fast / slow / typical (the logic bench's relock cases on 25372c5, RELOCK_N 16). With the kick no
// return is left at the other zero (the model bench on db26136: relock 21 / 23 / 20 cycles at
// typical / slow / fast, no slip), and locked is back 171 cycles after a return. clk_out during a slip (the model, the relock run's slips on 4737cc4): the largest step one
// pulse gives the tank's phase, in the one tank cycle it acts on, is 25.0 / 20.2 / 26.2 ps, the pull
// curve's peak, the same step a relock from a far returning phase gives; the DAC's offset changes the
// period by at most 4.7 ps, spread by its filter over about 75 tank cycles (0.06 ps a cycle); a bank
// step changes it by 2.4 to 3.2 ps at once (0.48 to 0.64 % of 500 ps). The model's error there: a
// pulse's pull is taken as acting within the tank cycle it lands in; the model agrees with the
// transistors within 5.0 to 6.6 % on the loop's phase step (the sign-off run of 89f5975).
// CTRL.track_start takes the preset codes (BANK, DAC, ZTRIM registers) and the preset polarity (POL
// register's value bit), injection on, and goes to SLOW. While the injection pulls the tank
// (tracking: PULLIN to LOCKED, RELOCK, POL, SLIP) and POL's override does not hold the select
// (ts_align), it goes through ALIGN and POL first, as a return does: the polarity it takes may count
// the other tank edge than the divider counted (before, 0 from POL's reset value while locked at
// pol 1 moved div by half a tank period with no realignment and no test, and the run stood in SLOW
// until SLOW_MAX: the case track_same_typical on the RTL of af31574), so the divider is realigned,
// the polarity tested (a flip where it reads wrong) and the tank slipped to the chosen zero where it
// sits at the other; then SLOW (the preset codes stand for a finished calibration). From the states
// without injection (IDLE, BIAS, INJOFF, BANK, FAIL) there is no lock to realign or read, and
// under the override pol does not change: straight to SLOW, the divider released at that edge (the
// prepared starts of the loop deck, benches/cosim/loop_logic.sv, and of the logic bench's drift_step
// scenario, from BIAS). CTRL.restart goes to BIAS.
//
// The polarity select (pol_q, the output pol). A switch across the tank locks it at either of two
// zero crossings half a tank period (250 ps) apart; pol = 1 makes the divide-by-2 count the opposite
// edge of the tank, so that div returns to the detector's slot at the other zero. In the wrong
// polarity div sits about 250 ps from refd, far beyond the trim's reach (+-57 ps at typical, +-40 ps
// at fast), so bb reads one sign whatever the trim code; in the right one div's advance lies within
// the trim's reach of the zero (PULLIN and a relock leave it at the zero, a few ps off).
// The test (POL): the trim code forced to 0 (refd earliest: the zero at its largest advance) for
// POL_M + 1 cycles, then to 31 (latest: the smallest) for POL_M + 1; the first decision at each code
// is dropped (the trim settling), the other POL_M are counted (ones). Each code's majority is
// clear when its ones are above or below POL_M/2 (a tie is not). The polarity is wrong when both
// majorities are clear and equal (one sign at both ends of the trim: div out of the trim's reach);
// anything else keeps it (the right polarity reads 0 at code 0 and 1 at code 31; the reversed order
// or a tie is noise at a zero near one end of the trim, not a tank 250 ps away). Wrong: pol flips
// and ALIGN realigns the divider (its reset released with the tank locked counts from the nearest
// slot of the edges pol now passes), and POL tests again; at most POL_TRIES tests in a row (three:
// a divider aligned while the tank still moved after a reference loss can be a whole tank period
// off, which reads wrong in both polarities until it is aligned again), after which the sequence goes
// on with the polarity of the last test and the catches below. The tracker is held through ALIGN
// and POL (nothing moves the DAC before the polarity is right: in the wrong polarity the detector's
// decisions have the wrong sign for the loop), and POL lasts 2 POL_M + 2 cycles (18): after a
// reference loss the tank's phase settles through the pulses alone while the codes are held, so
// the test only needs the tank settled, and RELOCK's RELOCK_N cycles and ALIGN's 7 give it that.
// Catches (a wrong first decision, or the tank moved to the other zero after the test), at most
// POL_REDO since the last start, each one flips pol, parks ztrim at 16 and goes to ALIGN and POL
// (which tests the flipped polarity and may flip back), then FAST again:
//   - FAST reads a run of at least FAST_RUN equal decisions followed by one of at least FAST_RUN of
//     the other sign. In the wrong polarity the decisions give the loop the wrong sign (div's
//     advance is the tank's phase minus half a tank period, wrapped: a tank early of its zero reads
//     late), so the fast gear drives the phase away from the zero to the pull range's end, the tank
//     slips, and the run turns into one of the other sign, again and again (model, the switch
//     curve of the logic bench's cases: runs of 200 to 360 cycles). In the right polarity the fast
//     gear walks the phase to the zero in one run (a tank held far off by the injection at a large
//     frequency error: notes/logic-false-lock-pullin.md), and the decisions then alternate; the
//     DAC filter's lag overshoots by a few cycles, not FAST_RUN (64).
//   - FAST at PULL_MAX with the decisions not alternating (one sign all along, the walk failed).
//   - ZCAL stopped at a trim rail: in the right polarity, and with FAST's rule met, the zero loop
//     settles within the trim's range; a rail means one sign at every code (div out of reach).
// PULLIN's polarity test, and why. The pulses hold the tank at whichever of the two zeros it meets
// first. At the zero of the present polarity the detector reads the sign of the tank's phase against
// its zero, and the pull-in gear walks the tank there. At the other zero div sits half a tank period
// off and the detector reads the sign opposite to the tank's offset from that zero: the gear walks
// the DAC away until the tank leaves the zero at an end of its pull range and slips on to the right
// zero with the DAC beyond that zero's range (the ranges' ends lie a few ps apart: at typical +7.6 ps
// at the zero near T0/2 and +9.3 ps at pol 0's; at slow and fast pol 0's range is the narrower at
// both ends), passes it, and is held at the wrong zero again. The rule of before (leave when the
// decisions alternate) never met that limit cycle's runs of about 30 decisions each way: at typical
// (the switch at 40u, the model bench's parameter files of the tree of 82161de) PULLIN ran to
// PULL_MAX and the cold start took 22.55 us (notes/logic-pullin-two-zeros.md).
// Where the test comes: at the end of a long run. A long run is the gear's walk: the tank slipping
// one way beyond the pull range (the reading is the slip's direction, in either polarity), or held
// at the right zero off the detector's zero (the walk brings it there, where the run ends and the
// test reads right), or held at the wrong zero (the walk takes it away). A walk ends when the tank
// is caught: caught at the right zero the reading goes on with the same sign until the detector's
// zero; caught at the wrong one it turns at once. So a run's end that reads wrong is taken as a tank
// caught at the wrong zero, on the side of it toward which it slipped; in the other polarity that
// side reads the walk's sign, so a flip lets the walk go on the same way, now toward the detector's
// zero of the zero that holds the tank. Why a flip and not a test of the other polarity first:
// caught at the end of its pull range (it slipped until the range reached it), the tank sits far
// from the detector's zero (about +50 ps from the pull's zero at typical after a walk from above,
// where the trim reaches +22 ps: the detector's zero lies 32 to 34 ps late of the pull's zero at
// every corner), and the other polarity reads out of reach too; a variant that flipped only when the
// other polarity's test read right was slower (the note has its figures). PULL_RUN = 24: with 16,
// relock_typical's cold start (a one-zero curve of the current injection) ended a run of 20 with the
// tank held on that curve's plateau 230 ps off its zero, the test flipped pol, and the sequence went
// on to FAIL; 24 waits that run out, and the sweep below was no worse (the note has both).
// The test (PULL_M = 4): codes 0, 31 and 0 again, PULL_M decisions each after one dropped (the
// trim settling); right is no one at code 0 in all 2 PULL_M and PULL_M ones of PULL_M at code 31,
// wrong is one sign at all 3 PULL_M (a held tank reads unanimously: the detector's noise is 0.15 ps
// against trim steps of 2.5 to 4.8 ps). The third phase: a tank slipping up through the trim's
// reach reads 0 then 1 as a held one does (a right read while the tank moved 220 ps was seen with
// two phases: the note); at code 0 again it reads 1. A test while the tank slips reads one sign at
// every code too, and flips: harmless for the walk (a slip's reading does not depend on the
// polarity) but it decides which zero the tank then meets, and costs 22 cycles (ALIGN's 7 and 15 of
// POL) with the codes held; PULL_TESTS (6) bounds them. Figures of the cold start over start
// phases and landings (the model with this RTL, its decisions of the held divider 0): the model
// bench's sweep rows (onilck/startsweep.py: 16 start phases, 8 landings within a bank step) in the
// sign-off run's table (README); python3 tools/coldstart_sweep.py --seeds 16 (3 corners x 16 seeds
// x pol 0 and 1 from BIAS) on the logic cases' parameters (the model bench runs of db26136): 96 of
// 96 locked at pol 1, mean 13.98 us, worst 16.65 us (slow, seed 13, from pol 1), none over 17 us;
// typical 14.83 / 15.65, slow 14.70 / 16.65, fast 12.40 / 13.24 us (mean / worst)
// (notes/logic-pullin-void-decisions.md).
// Loss of lock in SLOW or LOCKED (the phase ran away, e.g. after a slip to the other zero, or no
// lock within SLOW_MAX) goes to INJOFF: the full restart through the bank search decides the
// polarity and the zero again, with every catch re-armed (INJOFF clears the catches, PULLIN's tests,
// the slips and the steps done); a reference loss goes through RELOCK, ALIGN and POL. Beyond
// POL_REDO catches FAST and ZCAL go on as without the select, and beyond SLIP_TRIES slips the zero
// is left as it is, so the sequence always ends (lock, a loss of lock, or FAIL).
// pol resets to 0; BIAS (from reset or CTRL.restart) and track_start take the POL register's value
// bit. POL.pol_ovr (pol_hold) names the chosen zero (chosen: the held polarity's) and holds the
// select there (sel_held: pol_q follows the value bit; the output is pol_q, a register): no test or
// catch flips it and PULLIN's tests are off, but POL's test runs, and a tank it reads at the other
// zero is slipped to the held one (pol_direct). One exception: the pull-in of a start while the
// override holds the other polarity than ZERO_POL (pull_own, from BANK's end to the slip, SLOW or a
// new start). The kick's one stable zero is ZERO_POL's, and at the held polarity a tank held there
// reads one sign at every trim code, so no pull-in walk and no FAST could centre the DAC for a slip
// from it (the switch pulling everywhere instead, as before, left the pull-in at either zero: at
// the other one FAST ran one sign, ZCAL railed, SLOW timed out, and the case pol_ovr_locked_typical
// locked only at its third start, 8736 cycles after the write, on the RTL of af31574). So that
// pull-in runs as without the override (the kick, PULLIN's tests and FAST's catches in whichever
// polarity counts the tank's zero), and FAST's end slips the tank to the held polarity's zero
// (cont_fast: zero_wrong), from which the select follows the override (1920 cycles from the write to
// lock in that case, one slip). An override that asks for the other polarity than pol_q while the
// select is held and the tank pulled (PULLIN to LOCKED, INJOFF, BANK) starts again from INJOFF,
// locked falling at once. With CTRL.ztrim_ovr the trim cannot be moved: the test, the catches and
// the zero calibration (ZCAL, whose zero loop moves the trim) are skipped.
//
// Rules the sequencer keeps (the logic bench's recovery cases read each one: docs/logic.md lists
// them):
// - Every state has an exit or a time-out, and a time-out says where it goes. IDLE: seq_en (BIAS).
//   BIAS: BIAS_N (INJOFF). INJOFF: INJOFF_N (BANK). BANK: the search's end (PULLIN, or FAIL), or
//   BANK_MAX (FAIL, FLAGS2[0]). PULLIN: its tests, the decisions alternating, or PULL_MAX (ALIGN);
//   a rail (FAIL). ALIGN: 7 cycles (POL). POL: 2 POL_M + 2 cycles, PULLIN's test 3 PULL_M + 3
//   (the verdict's step). FAST: PULL_MAX at most (the catch, or the step after it). ZCAL:
//   zero_cal's stop or its MAXPER time-out (SLOW; a rail: the catch). SLOW: lock (LOCKED), a loss
//   of lock or SLOW_MAX (INJOFF, FLAGS2[1]). LOCKED: a loss of lock (INJOFF); it is the steady
//   state and has no time-out. RELOCK: RELOCK_N (ALIGN, or PULLIN). SLIP: a turn, or two SLIP_MAX
//   time-outs (ALIGN). FAIL: reset, CTRL.restart or seq_en cleared. In any state: restart (BIAS),
//   seq_en cleared (IDLE), track_start (SLOW, or ALIGN while tracking), a reference loss (RELOCK from PULLIN on; INJOFF
//   from INJOFF and BANK), POL's override asking the other polarity (INJOFF).
// - Every count starts clean, and a count under way is dropped when its state is left: the
//   frequency detector's count at each change of the lock monitor's enable and when BANK is left
//   (onilck_ctrl's fc_abort, bank_search's abort), the search starting a count only on an idle
//   detector; the polarity test's counts cleared in ALIGN, which always comes before POL; PULLIN's
//   and FAST's windows and runs cleared on entry and outside them; the slip's count, brake and
//   doubling at its one entry; the lock monitor's windows while it is off (SLOW's first cycle and
//   every other state); zero_cal started afresh by ZCAL's entry; t and the time-out counter (tmo)
//   at every entry.
// - A reference loss holds every code, the slip's offset and step included (onilck_ctrl's
//   ref_hold: the codes without them from the loss's detection until RELOCK), and spoils no count
//   that is used after it: a loss in INJOFF or BANK searches again; from PULLIN on it goes to
//   RELOCK, whose exit starts every count again (the monitor's through SLOW's first cycle, the
//   test's through ALIGN, the calibration's by the steps not finished).
// - An override or a preset never raises locked before the lock monitor has checked it: locked
//   rises only in SLOW, on lock_detect's lock_ok, two passing 64-cycle windows and a frequency count
//   after the monitor's start; track_start and an override's change (bank, DAC, trim: ovr_chg;
//   the polarity: a new start) while tracking go through SLOW's first cycle, which clears it, and
//   set mon_long: the monitor's frequency counts are then 1024 cycles long in SLOW too, as in
//   LOCKED. A 64-cycle count is within one of 64 for any tank within 1.6 % of 16 f_ref, and the
//   decisions of a tank slipping by hundreds of ps a cycle alternate as a locked one's dither: preset
//   codes 3 banks off (bank 30 against 33 or 34 at typical, the case track_locked_typical) passed the
//   64-cycle check and stood locked for 1046 cycles until LOCKED's first 1024-cycle count. 1024
//   cycles tell 0.1 % (a count off by two is 0.2 %), inside the pull range (the largest pull, 22 to
//   29 ps a reference cycle, is 0.27 to 0.36 % of f). After a calibration the codes were checked by
//   it, and the 64-cycle count stays (locked 0.5 us sooner at a cold start or a return).
// Locked means settled (trk_centre). SLOW's medium gear (GAIN_MED, 1/16 LSB each 4 decisions, at
// most 1/64 LSB a cycle) holds the code in a limit cycle about the detector's zero through the DAC
// filter's lag: on the RTL of af31574 (the logic bench's relock_soon cases, traces of the tracker's
// code) it swung 81.94 to 82.13 at fast, about 32 cycles a period, and 90.94 to 91.25 at typical,
// and locked rose wherever the swing then stood: at 82.125 at fast, 0.07 LSB above the code the final
// gear later settled at (82.05), at 91.06 at typical (settled 91.10). The final gear (at most 1/8192
// LSB a cycle) took some 800 cycles to unwind it, and a reference loss 200 cycles after lock came
// back (SLOW in the final gear from its start) to windows of 57 to 61 ones of 64 against the
// monitor's 56: locked 363 cycles after the return at fast against the project's 300 (171 for every
// later return, and for every return of the relock cases, whose first loss comes 1000 cycles after
// lock). At LOCKED's entry after the medium gear the tracker's code is loaded with its mean over the
// two 64-cycle windows that just passed (82.023 and 91.103 in those traces, within 0.03 LSB of the
// settled codes): locked then stands on the settled code and the final gear goes on from it. After a
// return in the final gear from SLOW's start there is no swing to take out and nothing is loaded
// (loaded there too, the code's trajectory moved by 1/256 LSB and switch_relock_slow's return 17,
// which meets the kick's unstable zero within 1.0 ps, went the long way round: 25 cycles against its
// 24; the specification's relock grid leaves such returns out). With it, every return of the
// relock_soon cases at the three corners is locked again 171 cycles after its first edge (the logic
// bench on the RTL of 447adee, python3 benches/logic.py; notes/logic-track-start-pol-override-settled-lock.md).
// The load moves the code by at most the swing's amplitude (0.1 to 0.2 LSB), toward the settled
// code: at about 0.8 MHz a LSB (the drift_step cases' gain) 0.2 LSB is 8e-5 of f, 0.64 ps a reference
// cycle of drift, which the pulses take up at the pull curve's slope (0.41 at the zero) with the
// phase moved by about 1.6 ps at most, back toward the detector's zero that the swing had left.
// The hold after a return (RELOCK_N = 14). RELOCK holds the codes while the kick alone pulls the
// tank back (from the first returning edge: onilck_ctrl selects it while the loss is held, before
// this state is entered two to three edges after the return, so 17 kicks in all); ALIGN (7 cycles)
// then realigns the divider with the switch pulling, and POL reads the polarity from its first kept
// decision, about RELOCK_N + 10 cycles after the first returning edge. ALIGN needs only the tank's
// edges within a quarter tank period of the lock point they settle at (the divider counts the edge
// nearest the released reference edge): the worst returning phase of the model alone with the
// codes held is within 40 ps of it 10 / 15 / 14 cycles after the first edge at typical / slow /
// fast, and within 20 ps (inside the trim's reach of +-40 to +-57 ps, which POL needs) after 11 /
// 17 / 15 (onilck/relock.py's held_grid: a grid 0.5 ps apart over a tank period, those within 1 ps
// of the kick's unstable zero left out; the model bench outside signoff on the tree of db26136).
// The kick's span sets the relock row at typical, where the kick's zero lies 16.9 ps before the
// switch's and the switch finishes the last of it after the hand-over: the grid with 13 / 15 / 17 /
// 19 kicks gives 17 / 19 / 21 / 23 cycles at typical, 23 / 22 / 22 / 22 at slow (the slow returns
// are those next to the kick's unstable zero, which a short span hands to the switch farther out)
// and 19 / 19 / 20 / 21 at fast (the same runs' parameters, held_grid alone). 17 kicks meet the 24 at
// every corner with the POL margin above; the row with the logic: 21 / 23 / 20. A return slower
// than the hold (the DAC frozen at an integer code through the loss, not the definition's held
// code) reads a mixed or wrong verdict, which keeps the polarity or flips and tests again
// (POL_TRIES). RELOCK_N was 40 while the relock row was read over the held span, and 16 with the
// switch pulling in RELOCK.
//
// What stands, with its reason:
// - A reference loss is not seen while div_rst holds the divider (BIAS; ALIGN's and SLIP's first
//   two cycles; 2 of every 16 PULLIN cycles). ref_loss runs on div, the only clock of the logic
//   that runs without the reference, and the divider held by div_rst gives none; pulse_gen
//   releases it only at a reference edge, so with the reference stopped no clock of the logic runs
//   at all, and the logic, frozen, holds its codes. At the return the divider's release aligns it
//   to the returning edge and the state goes on: BIAS is not yet pulling; in PULLIN the pull-in
//   walks on; ALIGN is followed by POL's test, and SLIP by its direction's reading, ALIGN and POL,
//   as a RELOCK would be, without RELOCK's hold (the logic bench's loss_divrst cases).
// - bank shows the search's last code (0 after reset) in BANK's first cycle, between the code before
//   (32 after reset) and the first trial (32): one reference cycle with injection off, before the
//   first trial's count opens two cycles later; no count reads it, and the tank's phase then is
//   free in any case (the search reads frequencies). Keeping it keeps the search's phases against
//   the logic bench's cases, which pick the phases where a decision lies at its rule's edge.
// - locked = locked_q && !ref_lost (onilck_ctrl): an AND of two registers of two domains, so that
//   locked falls at a loss, which only the div domain sees (clk is stopped). Each input is
//   glitch-free; the output changes once at a change of either, and when both change they both
//   take locked low.
`timescale 1ps / 1ps

module ctrl_seq #(
    parameter int BIAS_N       = 32,
    parameter int INJOFF_N     = 16,
    parameter int FAST_N       = 64,
    parameter int RELOCK_N     = 14,
    parameter int PULL_CHANGES = 4,
    parameter int PULL_MAX     = 1023,
    parameter int SLOW_FAST_N  = 256,
    parameter int SEARCH_DAC   = 96,
    parameter int POL_M        = 8,
    parameter int POL_TRIES    = 3,
    parameter int POL_REDO     = 2,
    parameter int FAST_RUN     = 64,
    parameter int PULL_RUN     = 24,
    parameter int PULL_TESTS   = 6,
    parameter int PULL_M       = 4,
    parameter bit ZERO_POL     = 1'b1,  // the chosen zero: the polarity at which div is in the slot there
    parameter int SLIP_K       = 12,    // the slip's DAC offset, codes (doubled once on a time-out)
    parameter int SLIP_M       = 5,     // decisions read for the slip's direction (odd)
    parameter int SLIP_MAX     = 192,   // cycles of one offset before it doubles, then gives up
    parameter int SLIP_TRIES   = 3,     // slips since the last start or return
    parameter int SLIP_BRAKE   = 3,     // cycles of the reversed offset after the turn
    parameter int SLOW_MAX     = 4095,  // SLOW's time-out, cycles
    parameter int BANK_MAX     = 4095   // BANK's time-out, cycles (the longest search is 2726)
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       seq_en,
    input  logic       zcal_en,
    input  logic       track_start,
    input  logic       restart,
    input  logic [5:0] reg_bank,
    input  logic [6:0] reg_dac,
    input  logic       bs_done,
    input  logic       bs_fail,
    input  logic [5:0] bs_bank,
    input  logic       zc_done,
    input  logic       zc_skip,
    input  logic       lock_ok,
    input  logic       lost,
    input  logic       ref_event,   // a reference loss was seen (one-cycle pulse, clk domain)
    input  logic       bb,
    input  logic       trk_end,     // the tracker's integrator at an end (drift_track's at_end)
    input  logic       zc_rail,     // the last calibration stopped at a trim rail
    input  logic       pol_preset,  // POL register's value bit: taken at BIAS and by track_start
    input  logic       pol_hold,    // POL.pol_ovr: the output is pol_preset, nothing flips
    input  logic       kick_pull,   // the kick pulls in PULLIN (INJ's override not naming the switch)
    input  logic       ztrim_hold,  // CTRL.ztrim_ovr: the trim cannot be moved, the test is skipped
    input  logic       trk_low,     // the tracker's code below the varactor law's knee (flat part)
    input  logic       ovr_chg,     // an override's applied value changed (bank, DAC or trim)
    output logic [3:0] state,
    output logic       bs_start,
    output logic       zc_start,
    output logic       zc_en,
    output logic       zc_park,     // load ztrim 16 (park)
    output logic       lock_en,
    output logic       mon_long,    // the lock monitor's counts 1024 cycles long in SLOW too (presets)
    output logic       inj_q,
    output logic       kick_st,     // the state's injection is the kick (PULLIN, RELOCK)
    output logic       loss_kick,   // a loss here returns through RELOCK: the kick while it is held
    output logic       div_rst_q,
    output logic       bb_void,     // this edge's decision read the divider held in reset, not the tank
    output logic       locked_q,
    output logic       cal_fail_q,
    output logic       fail_rail_q,
    output logic       lost_seen_q,
    output logic [5:0] bank_q,      // the bank applied, the slip's step included
    output logic signed [2:0] slip_bk,  // the slip's bank step now in bank_q (0 outside a slip)
    output logic       bank_tmo_q,  // the last bank search stopped at BANK_MAX (FLAGS2[0])
    output logic       slow_tmo_q,  // the last loss of lock was SLOW's time-out (FLAGS2[1])
    output logic       trk_load,
    output logic       trk_centre,  // the tracker's code to its last two windows' mean (LOCKED's first cycle)
    output logic [6:0] trk_val,
    output logic       trk_hold,
    output logic [1:0] gear,       // 0 pull-in, 1 fast, 2 medium, 3 slow
    output logic       pol_q,       // the polarity select
    output logic       probe,       // the polarity test drives the trim code
    output logic       probe_hi,    // with probe: code 31 (else 0)
    output logic       pol_b0_q,    // the last test's clear majority at code 0 was 1
    output logic       pol_b31_q,   // and at code 31
    output logic       pol_caught_q,  // a catch (FAST or ZCAL) flipped pol since the last start
    output logic [2:0] pol_flips_q, // flips since the last start (saturating)
    output logic signed [7:0] slip_off, // the slip's DAC offset, added to the tracker's code
    output logic       zero_miss_q  // the sequence went on at the other zero (SLIP_TRIES spent)
);
  localparam logic [3:0] S_IDLE = 4'd0, S_BIAS = 4'd1, S_INJOFF = 4'd2, S_BANK = 4'd3,
                         S_PULLIN = 4'd4, S_ALIGN = 4'd5, S_FAST = 4'd6, S_ZCAL = 4'd7,
                         S_SLOW = 4'd8, S_LOCKED = 4'd9, S_RELOCK = 4'd10, S_FAIL = 4'd11,
                         S_POL = 4'd12, S_SLIP = 4'd13;
  // The injection a state uses (onilck_ctrl gates inj_q with it into inj_en and kick_en): the
  // kick, whose pull has one stable zero a tank period, where the tank is pulled in from any
  // phase (PULLIN, and RELOCK after a return); the switch wherever the tank is held at its zero.
  // POL's override holding the other polarity than ZERO_POL leaves the kick out everywhere: its one
  // stable zero is ZERO_POL's, where div sits half a tank period from refd in the held polarity.
  logic       pull_own;      // POL's override holds the other polarity than ZERO_POL and the start's
                             // pull-in is under way: the select is the sequencer's until the slip
  logic kick_ok;
  assign kick_ok = !(pol_hold && (pol_preset != ZERO_POL)) || pull_own;
  assign kick_st = kick_ok && ((state == S_PULLIN) || (state == S_RELOCK));
  localparam int PM = POL_M;
  localparam logic [9:0] T_HI0 = 10'(PM + 1);       // first cycle at code 31
  localparam logic [9:0] T_END = 10'(2 * PM + 1);   // the last decision, and the verdict
  localparam int QM = PULL_M;                         // PULLIN's test: decisions a code
  localparam logic [9:0] Q_HI0 = 10'(QM + 1);       // first cycle at code 31
  localparam logic [9:0] Q_END = 10'(2 * QM + 1);   // the last decision at code 31
  localparam logic [9:0] Q_LO2 = 10'(2 * QM + 2);   // first cycle at code 0 again
  localparam logic [9:0] Q_FIN = 10'(3 * QM + 2);   // the last decision, and the verdict

  logic [9:0] t;          // cycles in the state
  logic       div_rst_d;  // div_rst_q one edge ago (bb_void)
  logic       relocking;
  logic [5:0] wcnt;       // PULLIN's and FAST's window: 64 decisions
  logic [3:0] changes;
  logic       last_bb;
  logic       rail;
  logic       tracking;   // the states where ref_event advances to RELOCK
  logic [4:0] cnt0, cnt1; // the polarity test's ones at code 0 and at code 31
  logic [4:0] cnt1_fin, cnt0_fin;
  logic [1:0] tries;      // tests in a row that read wrong
  logic [1:0] redo;       // catches since the last start
  logic       clear0, clear1, one0, one1, pol_wrong, can_catch;
  logic [6:0] run_len;    // FAST: the present run of equal decisions (saturating)
  logic       long_prev;  // FAST: the run before it was at least FAST_RUN long
  logic       runs_flip;  // FAST: two long runs of opposite signs in a row
  logic       pull_test;  // PULLIN: a run of at least PULL_RUN ended: test the polarity
  logic       in_test;    // the present ALIGN and POL are PULLIN's test
  logic [2:0] ptests;     // PULLIN's tests since the last start
  logic       t_right, t_wrong;   // PULLIN's test: unanimous verdicts
  // The calibration's steps finished since the last start (a return redoes those that had not)
  logic       pull_done, fast_done, zcal_fin;
  logic       slow_direct;   // SLOW in the final gear from its start (a return with the codes calibrated)
  logic [11:0] tmo;          // cycles in BANK or SLOW (their time-outs), 0 at each entry
  // The zero choice's slip
  localparam logic [9:0] S_RD0 = 10'd8;                    // first decision read for the direction
  localparam logic [9:0] S_MOV = 10'(8 + SLIP_M);          // the offset applied; the move's first cycle
  localparam logic [9:0] S_END = 10'(8 + SLIP_M + SLIP_MAX);
  localparam logic signed [7:0] SK1 = 8'(SLIP_K), SK2 = 8'(2 * SLIP_K);
  logic       choose;        // the zero choice acts (no trim override)
  logic       chosen;        // the chosen zero's polarity: ZERO_POL, or the one POL's override holds
  logic       slip_ok;       // a slip may still be made
  logic       zero_wrong;    // the tank sits at the other zero, and a slip may still be made
  logic [1:0] slips;         // slips since the last start or return
  logic       slip_down;     // the slip lowers the frequency (div read early)
  logic       slip_wide;     // the offset was doubled
  logic [2:0] sones;         // ones of the direction's decisions
  logic [1:0] brake;         // the reversed offset's cycles left (0: not braking)
  logic       slip_go;       // the slip's one entry (below)
  logic       pol_verdict;   // POL's verdict (not PULLIN's test): this cycle
  logic       pol_direct;    // the verdict wrong at the chosen zero's polarity: the slip at once
  logic       pol_flip;      // the verdict wrong otherwise: flip, realign, test again
  logic       sel_held;      // the select follows POL's value bit now
  logic       ts_align;      // track_start goes through ALIGN and POL (below)
  logic       slip_bkm;      // the slip moves the tank by the bank's step (the varactor's flat part)
  logic       dn_now;        // at S_MOV: the slip lowers the frequency
  logic signed [2:0] dir1, dir2;   // the bank's step, one and two codes, for the slip's direction
  logic [5:0] bank_base;     // the bank without the slip's step
  logic       bk_room1, bk_room2;  // the bank has room for the step (one, two codes)
  logic       fast_end;      // FAST's exit rule met (no catch)
  logic       zcal_go;       // the zero calibration runs (zcal_en, the trim not overridden)
  logic       pol_chg;       // POL's override asks for the other polarity than pol_q
  logic [3:0] cont_fast;     // the step after FAST's end (cont with FAST done)

  assign rail     = trk_end;
  // The decisions of the divider's reset (bb_void). pulse_gen's latch takes div_rst at a reference
  // edge and div_rstb holds the dividers from about 0.33 ns after it, before refd samples, with div
  // low: the decision sampled after an edge at which the latch took div_rst high reads 0 whatever
  // the tank does, and the logic reads it at the next edge, where div_rst_d (div_rst_q as it stood
  // one edge before) is still high. Those decisions are no reading of the tank: PULLIN's and FAST's
  // runs and sign changes skip them, and the tracker holds (onilck_ctrl). Each divider reset of
  // two cycles voids two decisions, the first read two edges after div_rst rises; the reset's
  // release aligns the divider (the next decision reads the tank again). ALIGN's and SLIP's voids
  // fall before their first counted decision (POL's at ALIGN's t = 7 on, SLIP's at S_RD0).
  assign bb_void  = div_rst_d;
  assign tracking = (state == S_PULLIN) || (state == S_ALIGN) || (state == S_FAST) ||
                    (state == S_ZCAL) || (state == S_SLOW) || (state == S_LOCKED) ||
                    (state == S_RELOCK) || (state == S_POL) || (state == S_SLIP);
  // the states whose loss the sequencer takes to RELOCK; onilck_ctrl selects the kick in them from
  // the loss's detection (ref_hold, the div domain) until the sequencer takes it, so that the
  // returning tank meets no pulse of the switch (onilck_ctrl, "The injection that acts")
  assign loss_kick  = kick_ok && tracking;
  // the zero choice: with POL's override the chosen zero is the held polarity's, which the test
  // reads and the slip reaches as it does ZERO_POL's (the held select never flips)
  assign choose     = !ztrim_hold;
  assign chosen     = pol_hold ? pol_preset : ZERO_POL;
  assign sel_held   = pol_hold && !pull_own;
  // track_start realigns and tests: the injection pulls the tank, and the select is not held
  assign ts_align   = tracking && !sel_held;
  assign slip_ok    = choose && (slips != 2'(SLIP_TRIES));
  assign zero_wrong = slip_ok && (pol_q != chosen);
  // the trim driven to an end: by the polarity test, and by the slip while the tank moves (the
  // detector's zero put at the end that the tank's counted edge meets first)
  assign probe     = ((state == S_POL) || (state == S_SLIP && t > S_MOV)) && !ztrim_hold;
  assign probe_hi  = (state == S_SLIP) ? !slip_down :
                     in_test ? (t >= Q_HI0 && t < Q_LO2) : (t >= T_HI0);
  assign cnt1_fin  = cnt1 + {4'd0, bb};
  assign clear0    = (cnt0 != 5'(PM / 2)) || (PM % 2 == 1);
  assign clear1    = (cnt1_fin != 5'(PM / 2)) || (PM % 2 == 1);
  assign one0      = cnt0 > 5'(PM / 2);
  assign one1      = cnt1_fin > 5'(PM / 2);
  assign pol_wrong = clear0 && clear1 && (one0 == one1);
  assign can_catch = choose && !sel_held && (redo != 2'(POL_REDO));
  assign zcal_go   = zcal_en && !ztrim_hold;
  assign pol_chg   = sel_held && (pol_preset != pol_q);
  assign runs_flip = long_prev && (run_len >= 7'(FAST_RUN));
  assign pull_test = (state == S_PULLIN) && (t >= 10'd6) &&
                     ((bb != last_bb && !bb_void && run_len >= 7'(PULL_RUN)) ||
                      changes >= 4'(PULL_CHANGES)) &&
                     (ptests != 3'(PULL_TESTS)) && !sel_held && !ztrim_hold;
  assign cnt0_fin  = cnt0 + {4'd0, bb};
  assign t_right   = (cnt0_fin == 5'd0) && (cnt1 == 5'(QM));
  assign t_wrong   = ((cnt0_fin == 5'd0) && (cnt1 == 5'd0)) ||
                     ((cnt0_fin == 5'(2 * QM)) && (cnt1 == 5'(QM)));

  // The step that comes after a polarity verdict (POL right, FAST's end): the slip to the chosen
  // zero when the tank sits at the other one; else the first calibration step not finished since
  // the last start (a return after a reference loss redoes those that had not finished); else SLOW.
  logic [3:0] cont;
  always_comb begin
    if (zero_wrong)                cont = S_SLIP;
    else if (!fast_done)           cont = S_FAST;
    else if (zcal_go && !zcal_fin) cont = S_ZCAL;
    else                           cont = S_SLOW;
    if (zero_wrong)                cont_fast = S_SLIP;
    else if (zcal_go && !zcal_fin) cont_fast = S_ZCAL;
    else                           cont_fast = S_SLOW;
  end
  assign fast_end = (state == S_FAST) &&
                    !((runs_flip || (t == 10'(PULL_MAX) && changes < 4'(PULL_CHANGES))) && can_catch) &&
                    ((t >= 10'(FAST_N - 1) && changes >= 4'(PULL_CHANGES)) || t == 10'(PULL_MAX));
  // The slip's one entry: POL's verdict wrong at the chosen zero's polarity (the tank at the other
  // zero: the slip at once, pol stays), POL's verdict right with the tank at the other zero (cont),
  // or FAST's end there (cont_fast). Made in one place below, after the states' own assignments.
  assign dn_now    = sones > 3'(SLIP_M / 2);
  assign dir1      = dn_now ? 3'sd1 : -3'sd1;       // a higher bank code: more capacitance, lower f
  assign dir2      = slip_down ? 3'sd2 : -3'sd2;
  assign bank_base = bank_q - 6'(slip_bk);
  assign bk_room1  = dn_now ? (bank_q != 6'd63) : (bank_q != 6'd0);
  assign bk_room2  = slip_down ? (bank_base < 6'd62) : (bank_base > 6'd1);
  assign pol_verdict = (state == S_POL) && !in_test && (!probe || t == T_END);
  assign pol_direct  = probe && pol_wrong && pol_q == chosen && slip_ok;
  assign pol_flip    = probe && pol_wrong && tries != 2'(POL_TRIES - 1) && !sel_held;
  assign slip_go = (pol_verdict && pol_direct) ||
                   (pol_verdict && !pol_direct && !pol_flip && cont == S_SLIP) ||
                   (fast_end && cont_fast == S_SLIP);

  // Combinational controls of the blocks, from the state.
  always_comb begin
    trk_load  = 1'b0;
    trk_val   = 7'd64;
    trk_hold  = 1'b1;
    gear      = 2'd3;
    zc_en     = (state == S_ZCAL);
    // the lock monitor: off in SLOW's first cycle, so that every entry to SLOW (track_start, an
    // override, a return) clears it and drops its count (onilck_ctrl's abort at each change)
    lock_en   = (state == S_SLOW && t != '0) || (state == S_LOCKED);
    case (state)
      S_IDLE:   trk_hold = 1'b1;
      S_BIAS, S_INJOFF, S_BANK: begin
        trk_load = 1'b1;
        trk_val  = 7'(SEARCH_DAC);
      end
      S_FAIL:   trk_load = 1'b1;   // parked at 64
      S_PULLIN: begin
        gear     = 2'd0;
        trk_hold = (t < 10'd6) || (t[3:0] < 4'd5);   // around each divider reset
      end
      S_ALIGN:  trk_hold = 1'b1;
      S_FAST: begin
        gear     = 2'd1;
        trk_hold = 1'b0;
      end
      S_ZCAL:   trk_hold = 1'b1;   // the DAC moves by zero_cal's DAC loop only (nudges)
      S_SLOW: begin
        trk_hold = 1'b0;
        gear     = (t < 10'(SLOW_FAST_N) && !slow_direct) ? 2'd2 : 2'd3;
      end
      S_LOCKED: trk_hold = 1'b0;
      default:  trk_hold = 1'b1;   // RELOCK, POL, SLIP
    endcase
    if (track_start) begin
      trk_load = 1'b1;
      trk_val  = reg_dac;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state       <= S_BIAS;
      t           <= '0;
      relocking   <= 1'b0;
      wcnt        <= '0;
      changes     <= '0;
      last_bb     <= 1'b0;
      bs_start    <= 1'b0;
      zc_start    <= 1'b0;
      zc_park     <= 1'b0;
      trk_centre  <= 1'b0;
      inj_q       <= 1'b0;
      div_rst_q   <= 1'b1;
      div_rst_d   <= 1'b1;
      locked_q    <= 1'b0;
      cal_fail_q  <= 1'b0;
      fail_rail_q <= 1'b0;
      lost_seen_q <= 1'b0;
      bank_q      <= 6'd32;
      pol_q       <= 1'b0;
      cnt0        <= '0;
      cnt1        <= '0;
      tries       <= '0;
      redo        <= '0;
      pol_b0_q    <= 1'b0;
      pol_b31_q   <= 1'b0;
      pol_caught_q <= 1'b0;
      pol_flips_q <= '0;
      run_len     <= '0;
      long_prev   <= 1'b0;
      in_test     <= 1'b0;
      ptests      <= '0;
      pull_done   <= 1'b0;
      fast_done   <= 1'b0;
      zcal_fin    <= 1'b0;
      slow_direct <= 1'b0;
      tmo         <= '0;
      bank_tmo_q  <= 1'b0;
      slow_tmo_q  <= 1'b0;
      slip_bk     <= '0;
      slips       <= '0;
      slip_down   <= 1'b0;
      slip_wide   <= 1'b0;
      slip_bkm    <= 1'b0;
      mon_long    <= 1'b0;
      sones       <= '0;
      brake       <= '0;
      slip_off    <= '0;
      zero_miss_q <= 1'b0;
      pull_own    <= 1'b0;
    end else begin
      bs_start  <= 1'b0;
      zc_start  <= 1'b0;
      zc_park   <= 1'b0;
      trk_centre <= 1'b0;
      div_rst_d <= div_rst_q;
      if (!bb_void) last_bb <= bb;
      t         <= (t == '1) ? t : t + 10'd1;
      if (sel_held) pol_q <= pol_preset;
      // the pull-in's own select ends with the slip to the held polarity's zero (slip_go), at SLOW,
      // with the override cleared, and at every new start
      if (!pol_hold || state == S_SLOW || state == S_LOCKED || state == S_IDLE || state == S_BIAS ||
          state == S_INJOFF || state == S_FAIL) pull_own <= 1'b0;
      tmo <= (t == '0 || !(state == S_SLOW || state == S_BANK)) ? '0 :
             ((tmo == '1) ? tmo : tmo + 12'd1);
      if (state != S_SLIP) slip_off <= '0;
      // the long counts of presets and overrides: kept from track_start through its ALIGN, POL and
      // SLIP to SLOW and LOCKED, dropped in every other state (a return, a new start)
      if (!(state == S_SLOW || state == S_LOCKED || state == S_ALIGN || state == S_POL ||
            state == S_SLIP)) mon_long <= 1'b0;
      if (state != S_POL && state != S_ALIGN) tries <= '0;
      // FAST's and PULLIN's runs (cleared outside them)
      if (!(state == S_FAST || (state == S_PULLIN && t >= 10'd6))) begin
        run_len   <= '0;
        long_prev <= 1'b0;
      end else if (bb_void) begin
        // a decision of the held divider: the run stands
      end else if (run_len == '0 || bb == last_bb) begin
        if (run_len != '1) run_len <= run_len + 7'd1;
      end else begin
        long_prev <= run_len >= 7'(FAST_RUN);
        run_len   <= 7'd1;
      end
      // the polarity test's counts (cleared on ALIGN, which always comes before POL)
      if (state == S_ALIGN) begin
        cnt0 <= '0;
        cnt1 <= '0;
      end else if (state == S_POL) begin
        if (in_test) begin
          if ((t >= 10'd1 && t <= 10'(QM)) || (t > Q_LO2 && t < Q_FIN)) cnt0 <= cnt0_fin;
          if (t >= Q_HI0 + 10'd1 && t <= Q_END) cnt1 <= cnt1_fin;
        end else begin
          if (t >= 10'd1 && t <= 10'(PM)) cnt0 <= cnt0 + {4'd0, bb};
          if (t >= T_HI0 + 10'd1 && t <= T_END) cnt1 <= cnt1_fin;
        end
      end
      // PULLIN's and FAST's exit rule: bb's sign changes within a window of 64 decisions (both
      // states clear the window on entry; the void decisions of a divider reset neither count nor
      // change: PULLIN's window spans 73 cycles, FAST's 64)
      if (((state == S_PULLIN && t >= 10'd6) || state == S_FAST) && !bb_void) begin
        wcnt <= wcnt + 6'd1;
        if (wcnt == '1) changes <= '0;
        else if (bb != last_bb && changes != '1) changes <= changes + 4'd1;
      end
      if (restart) begin
        state       <= S_BIAS;
        t           <= '0;
        relocking   <= 1'b0;
        inj_q       <= 1'b0;
        div_rst_q   <= 1'b1;
        locked_q    <= 1'b0;
        cal_fail_q  <= 1'b0;
        fail_rail_q <= 1'b0;
        lost_seen_q <= 1'b0;
        bank_tmo_q  <= 1'b0;
        slow_tmo_q  <= 1'b0;
        bank_q      <= 6'd32;
        slip_bk     <= '0;
        redo        <= '0;
        pol_caught_q <= 1'b0;
        pol_flips_q <= '0;
        in_test     <= 1'b0;
        ptests      <= '0;
        pull_done   <= 1'b0;
        fast_done   <= 1'b0;
        zcal_fin    <= 1'b0;
        slips       <= '0;
        zero_miss_q <= 1'b0;
        slip_off    <= '0;
        brake       <= '0;
      end else if (!seq_en && state != S_IDLE) begin
        // CTRL.seq_en cleared: the sequence stops in any state (the search and its count dropped,
        // onilck_ctrl), injection off, the codes held (the slip's offset and step taken off), the
        // divider running; setting seq_en again starts from BIAS
        state       <= S_IDLE;
        t           <= '0;
        relocking   <= 1'b0;
        in_test     <= 1'b0;
        inj_q       <= 1'b0;
        div_rst_q   <= 1'b0;
        locked_q    <= 1'b0;
        bank_q      <= bank_q - 6'(slip_bk);
        slip_bk     <= '0;
        slip_off    <= '0;
        brake       <= '0;
      end else if (track_start) begin
        // the preset codes, tracked from SLOW. While the injection pulls the tank (tracking), after
        // ALIGN and POL: the polarity taken from POL's value bit may count the other tank edge than
        // the divider counted (a change of pol moves div by half a tank period), and the tank may sit
        // at the other zero, so the divider is realigned and the polarity tested (then the slip where
        // the tank sits at the other zero than the chosen one), as after a return, unless POL's
        // override holds the select (pol does not change then). From the states without injection
        // (IDLE, BIAS, INJOFF, BANK, FAIL) there is no lock to realign or read: straight to SLOW, the
        // presets standing for a prepared start (the loop deck's, the drift_step scenario's). The
        // lock monitor's long counts (mon_long) kept through ALIGN, POL and SLIP
        mon_long    <= 1'b1;
        state       <= ts_align ? S_ALIGN : S_SLOW;
        t           <= '0;
        tries       <= '0;
        relocking   <= 1'b0;
        inj_q       <= 1'b1;
        div_rst_q   <= ts_align;
        locked_q    <= 1'b0;
        cal_fail_q  <= 1'b0;
        fail_rail_q <= 1'b0;
        bank_q      <= reg_bank;
        slip_bk     <= '0;
        pol_q       <= pol_preset;
        pull_own    <= 1'b0;
        redo        <= '0;
        in_test     <= 1'b0;
        // the preset codes stand for a finished calibration: a return goes back to SLOW
        pull_done   <= 1'b1;
        fast_done   <= 1'b1;
        zcal_fin    <= 1'b1;
        slow_direct <= 1'b0;
        slips       <= '0;
        slip_off    <= '0;
        brake       <= '0;
      end else if (ref_event && tracking) begin
        state     <= S_RELOCK;
        t         <= '0;
        relocking <= 1'b1;
        in_test   <= 1'b0;
        inj_q     <= 1'b1;
        locked_q  <= 1'b0;
        slips     <= '0;       // each return may slip again
        slip_off  <= '0;       // the codes held as they were before the slip's offset and step
        bank_q    <= bank_q - 6'(slip_bk);
        slip_bk   <= '0;
        brake     <= '0;
      end else if (ref_event && (state == S_INJOFF || state == S_BANK)) begin
        state <= S_INJOFF;   // the counts were spoilt: search again (the search dropped, onilck_ctrl)
        t     <= '0;
      end else if (pol_chg && (tracking || state == S_INJOFF || state == S_BANK)) begin
        // POL's override asks for the other polarity: a new start (the bank search, the pull-in in
        // that polarity), as after a loss of lock; locked falls at once
        state     <= S_INJOFF;
        t         <= '0;
        pol_q     <= pol_preset;
        inj_q     <= 1'b0;
        locked_q  <= 1'b0;
        relocking <= 1'b0;
        in_test   <= 1'b0;
        bank_q    <= bank_q - 6'(slip_bk);
        slip_bk   <= '0;
        slip_off  <= '0;
        brake     <= '0;
      end else if (ovr_chg && (state == S_SLOW || state == S_LOCKED)) begin
        // an override's value changed while tracking: the lock monitor checks again (SLOW's first
        // cycle clears it), locked falls at once
        state       <= S_SLOW;
        t           <= '0;
        locked_q    <= 1'b0;
        slow_direct <= 1'b0;
        mon_long    <= 1'b1;
      end else begin
        case (state)
          S_IDLE: begin
            inj_q <= 1'b0;
            if (seq_en) begin
              state     <= S_BIAS;
              t         <= '0;
              div_rst_q <= 1'b1;
            end
          end
          S_BIAS: begin
            inj_q     <= 1'b0;
            div_rst_q <= 1'b1;
            pol_q     <= pol_preset;
            redo      <= '0;
            ptests    <= '0;
            in_test   <= 1'b0;
            pull_done <= 1'b0;
            fast_done <= 1'b0;
            zcal_fin  <= 1'b0;
            slips     <= '0;
            zero_miss_q <= 1'b0;
            if (t == 10'(BIAS_N - 1)) begin
              state     <= S_INJOFF;
              t         <= '0;
              div_rst_q <= 1'b0;
            end
          end
          S_INJOFF: begin
            inj_q  <= 1'b0;
            ptests <= '0;
            // a new start (from BIAS, or a loss of lock): the catches re-armed, every step to do
            redo      <= '0;
            in_test   <= 1'b0;
            relocking <= 1'b0;
            pull_done <= 1'b0;
            fast_done <= 1'b0;
            zcal_fin  <= 1'b0;
            slips     <= '0;
            pol_caught_q <= 1'b0;
            pol_flips_q  <= '0;
            zero_miss_q  <= 1'b0;
            if (t == 10'(INJOFF_N - 1)) begin
              state      <= S_BANK;
              t          <= '0;
              bs_start   <= 1'b1;
              bank_tmo_q <= 1'b0;
            end
          end
          S_BANK: begin
            // the search's code (in the cycle of its start the code it last ended on, 0 after
            // reset: one cycle with injection off, before the first trial's count opens, which no
            // count reads; the header's "What stands")
            bank_q <= bs_bank;
            if (tmo == 12'(BANK_MAX)) begin
              // the search did not end (the longest is 2726 cycles): a failed calibration
              state      <= S_FAIL;
              t          <= '0;
              cal_fail_q <= 1'b1;
              bank_tmo_q <= 1'b1;
              bank_q     <= 6'd32;
              zc_park    <= 1'b1;
            end else if (bs_done) begin
              t <= '0;
              if (bs_fail) begin
                state      <= S_FAIL;
                cal_fail_q <= 1'b1;
                bank_q     <= 6'd32;
                zc_park    <= 1'b1;
              end else begin
                state     <= S_PULLIN;
                inj_q     <= 1'b1;
                div_rst_q <= 1'b1;
                wcnt      <= '0;
                changes   <= '0;
                // the kick has one stable zero, placed on the chosen one: the tank is pulled in
                // there, so the divider counts at the chosen zero's polarity from the start (at
                // the other polarity div would sit half a tank period from refd, and the pull-in
                // gear would push the frequency against the kick until the tank slipped)
                // With POL's override holding the other polarity the pull-in is the same (pull_own:
                // the kick, the tests, FAST in the polarity that counts the tank's zero), and the
                // slip then brings the tank to the held polarity's zero (chosen), from which on the
                // select follows the override: the kick's one zero is ZERO_POL's, and at the held
                // polarity the detector reads a tank there half a tank period off, one sign at every
                // trim code (no pull-in could walk it there)
                if (pol_hold && pol_preset != ZERO_POL) pull_own <= 1'b1;
                if (kick_pull && (!pol_hold || pol_preset != ZERO_POL)) pol_q <= ZERO_POL;
              end
            end
          end
          S_PULLIN: begin
            // a divider reset every 16 cycles (two cycles long): div's advance stays within a few
            // tank periods of the tank's phase, so bb reads the direction the tank slips
            if (t[3:0] == 4'd1) div_rst_q <= 1'b0;
            if (t[3:0] == 4'd15 && t >= 10'd6) div_rst_q <= 1'b1;
            if (rail && t >= 10'd6) begin
              state       <= S_FAIL;
              t           <= '0;
              cal_fail_q  <= 1'b1;
              fail_rail_q <= 1'b1;
              inj_q       <= 1'b0;
              bank_q      <= 6'd32;
              zc_park     <= 1'b1;
            end else if (pull_test) begin
              state     <= S_ALIGN;
              t         <= '0;
              div_rst_q <= 1'b1;
              in_test   <= 1'b1;
              ptests    <= ptests + 3'd1;
            end else if (changes >= 4'(PULL_CHANGES) || t == 10'(PULL_MAX)) begin
              state     <= S_ALIGN;
              t         <= '0;
              div_rst_q <= 1'b1;
            end
          end
          S_ALIGN: begin
            if (t == 10'd1) div_rst_q <= 1'b0;
            if (t == 10'd6) begin
              t     <= '0;
              state <= S_POL;
            end
          end
          S_POL: begin
            inj_q <= 1'b1;
            if (in_test && probe && t != Q_FIN) begin
              // PULLIN's test goes on (three phases: code 0, 31, 0)
            end else if (in_test && !t_right) begin
              t         <= '0;
              in_test   <= 1'b0;
              pol_b0_q  <= cnt0_fin > 5'(QM);
              pol_b31_q <= cnt1 > 5'(QM / 2);
              state     <= S_PULLIN;     // PULLIN's test: back to the pull-in gear
              div_rst_q <= 1'b1;
              wcnt      <= '0;
              changes   <= '0;
              if (t_wrong && probe) begin
                pol_q <= ~pol_q;
                if (pol_flips_q != '1) pol_flips_q <= pol_flips_q + 3'd1;
              end
            end else if (in_test) begin
              t         <= '0;
              in_test   <= 1'b0;
              pol_b0_q  <= 1'b0;
              pol_b31_q <= 1'b1;
              wcnt      <= '0;
              changes   <= '0;
              pull_done <= 1'b1;
              state     <= S_FAST;
            end else if (!probe || t == T_END) begin
              t <= '0;
              if (probe) begin
                pol_b0_q  <= clear0 && one0;
                pol_b31_q <= clear1 && one1;
              end
              if (pol_direct) begin
                // wrong at the chosen zero's polarity: the tank sits at the other zero; the slip
                // at once (pol stays: slip_go), in place of a flip and a test that would only
                // confirm it
              end else if (pol_flip) begin
                state     <= S_ALIGN;      // flip, realign, test again
                div_rst_q <= 1'b1;
                pol_q     <= ~pol_q;
                tries     <= tries + 2'd1;
                if (pol_flips_q != '1) pol_flips_q <= pol_flips_q + 3'd1;
              end else begin
                // the polarity right (or POL_TRIES spent): the slip, or the next step
                wcnt      <= '0;
                changes   <= '0;
                pull_done <= 1'b1;
                state     <= cont;     // SLIP: slip_go
                if (cont != S_SLIP) begin
                  relocking   <= 1'b0;
                  if (cont == S_ZCAL) zc_start <= 1'b1;
                  slow_direct <= relocking && (cont == S_SLOW);
                  // the other zero: a polarity the chosen zero's is not, or the held polarity
                  // read wrong with the slips spent
                  zero_miss_q <= choose && ((pol_q != chosen) || (sel_held && probe && pol_wrong));
                end
              end
            end
          end
          S_FAST: begin
            // at least FAST_N cycles, then until the decisions alternate (PULL_CHANGES sign
            // changes within a window of 64 decisions) or PULL_MAX: a tank held far from the
            // detector's zero by the injection at a large frequency error reads one sign, and the
            // fast gear walks the DAC on until it reaches the zero (notes/logic-false-lock-pullin.md)
            if ((runs_flip || (t == 10'(PULL_MAX) && changes < 4'(PULL_CHANGES))) && can_catch) begin
              // the catch: the runs of the wrong polarity, or one sign for PULL_MAX cycles
              t            <= '0;
              state        <= S_ALIGN;
              div_rst_q    <= 1'b1;
              pol_q        <= ~pol_q;
              redo         <= redo + 2'd1;
              pol_caught_q <= 1'b1;
              zc_park      <= 1'b1;
              if (pol_flips_q != '1) pol_flips_q <= pol_flips_q + 3'd1;
            end else if (fast_end) begin
              t         <= '0;
              fast_done <= 1'b1;
              state     <= cont_fast;   // SLIP (the tank at the other zero): slip_go
              if (cont_fast != S_SLIP) begin
                zero_miss_q <= choose && (pol_q != chosen);
                relocking   <= 1'b0;
                slow_direct <= 1'b0;
                if (cont_fast == S_ZCAL) zc_start <= 1'b1;
              end
            end
          end
          S_ZCAL: begin
            inj_q <= ~zc_skip;
            if (zc_done && zc_rail && can_catch) begin
              // the catch: the zero loop railed, the other polarity
              t            <= '0;
              state        <= S_ALIGN;
              div_rst_q    <= 1'b1;
              inj_q        <= 1'b1;
              pol_q        <= ~pol_q;
              redo         <= redo + 2'd1;
              pol_caught_q <= 1'b1;
              zc_park      <= 1'b1;
              fast_done    <= 1'b0;   // FAST again in the flipped polarity
              if (pol_flips_q != '1) pol_flips_q <= pol_flips_q + 3'd1;
            end else if (zc_done) begin
              state       <= S_SLOW;
              t           <= '0;
              inj_q       <= 1'b1;
              zcal_fin    <= 1'b1;
              slow_direct <= 1'b0;
            end
          end
          S_SLOW: begin
            inj_q <= 1'b1;
            if (lost || tmo == 12'(SLOW_MAX)) begin   // loss of lock, or no lock in SLOW_MAX
              state       <= S_INJOFF;
              t           <= '0;
              inj_q       <= 1'b0;
              lost_seen_q <= 1'b1;
              slow_tmo_q  <= !lost;
            end else if (lock_ok && t != '0) begin
              // not in SLOW's first cycle: the lock monitor is off then (lock_en) and clears
              // lock_ok at that cycle's end, so lock_ok there is still the verdict from before the
              // entry (from LOCKED, at track_start or an override's change: preset codes unchecked)
              state      <= S_LOCKED;
              locked_q   <= 1'b1;
              // locked means settled: after the medium gear (not after a return in the final gear
              // from SLOW's start, whose code has no swing to take out), the code to the mean of the
              // two windows that passed (the medium gear's swing averaged out), from which the final
              // gear goes on
              trk_centre <= !slow_direct;
            end
          end
          S_LOCKED: begin
            inj_q <= 1'b1;
            if (lost) begin
              state       <= S_INJOFF;
              t           <= '0;
              inj_q       <= 1'b0;
              locked_q    <= 1'b0;
              lost_seen_q <= 1'b1;
              slow_tmo_q  <= 1'b0;
            end
          end
          S_RELOCK: begin
            inj_q <= 1'b1;
            if (t == 10'(RELOCK_N - 1)) begin
              t         <= '0;
              div_rst_q <= 1'b1;
              if (pull_done) state <= S_ALIGN;
              else begin
                // the return came before the pull-in had finished: the pull-in again
                state     <= S_PULLIN;
                relocking <= 1'b0;
                wcnt      <= '0;
                changes   <= '0;
              end
            end
          end
          S_SLIP: begin
            // the zero choice's slip (the header): pol set to ZERO_POL at entry (slip_go), the
            // divider realigned (div_rst as ALIGN's), SLIP_M decisions give the side div sits on,
            // then a frequency offset moves the tank toward the chosen zero until the detector's
            // decision turns: the DAC's offset, or in the varactor's flat part the bank's step
            inj_q <= 1'b1;
            if (t == 10'd1) div_rst_q <= 1'b0;
            if (t >= S_RD0 && t < S_MOV) sones <= sones + {2'd0, bb};
            if (t == S_MOV) begin
              slip_down <= dn_now;
              brake     <= '0;
              slip_bkm  <= trk_low && bk_room1;
              if (trk_low && bk_room1) begin
                bank_q  <= bank_q + 6'(dir1);
                slip_bk <= dir1;
              end else begin
                slip_off <= dn_now ? -SK1 : SK1;
              end
            end else if (brake == 2'd1) begin
              // the brake done: the offset off, the divider realigned, the test
              brake     <= '0;
              slip_off  <= '0;
              state     <= S_ALIGN;
              t         <= '0;
              div_rst_q <= 1'b1;
            end else if (brake != '0) begin
              brake <= brake - 2'd1;
            end else if (t > S_MOV && bb != slip_down && slip_bkm) begin
              // the decision turned with the bank's step: the step off at once (a bank switch has
              // no filter to take back), the divider realigned, the test
              bank_q    <= bank_base;
              slip_bk   <= '0;
              state     <= S_ALIGN;
              t         <= '0;
              div_rst_q <= 1'b1;
            end else if (t > S_MOV && bb != slip_down) begin
              // the decision turned: the tank's counted edge passed the detector's zero; the
              // offset reversed for SLIP_BRAKE cycles takes back what the DAC's filter still holds
              slip_off <= -slip_off;
              brake    <= 2'(SLIP_BRAKE);
            end else if (t == S_END && !slip_wide) begin
              // no turn: the offset (or the step, where the bank has room) doubled once
              slip_wide <= 1'b1;
              t         <= S_MOV + 10'd1;
              if (!slip_bkm) slip_off <= slip_down ? -SK2 : SK2;
              else if (bk_room2) begin
                bank_q  <= bank_base + 6'(dir2);
                slip_bk <= dir2;
              end
            end else if (t == S_END) begin
              slip_off  <= '0;     // no turn: back to the test, which decides again
              bank_q    <= bank_base;
              slip_bk   <= '0;
              state     <= S_ALIGN;
              t         <= '0;
              div_rst_q <= 1'b1;
            end
          end
          default: begin  // S_FAIL: parked
            inj_q      <= 1'b0;
            div_rst_q  <= 1'b0;
            cal_fail_q <= 1'b1;
            bank_q     <= 6'd32;
          end
        endcase
        if (slip_go) begin
          // the slip's one entry (POL's two verdicts and FAST's end): pol set to ZERO_POL (a flip
          // counted where it was the other), the divider realigned, a slip counted, its state clean
          state     <= S_SLIP;
          t         <= '0;
          pol_q     <= chosen;
          pull_own  <= 1'b0;
          div_rst_q <= 1'b1;
          slips     <= slips + 2'd1;
          slip_wide <= 1'b0;
          slip_bkm  <= 1'b0;
          sones     <= '0;
          brake     <= '0;
          if (pol_q != chosen && pol_flips_q != '1) pol_flips_q <= pol_flips_q + 3'd1;
        end
      end
    end
  end
endmodule
