// bank_search: binary search (successive approximation) over the six bank bits with the counter
// frequency detector, injection off and the DAC at SEARCH_DAC (the sequencer holds both).
//
// Bank code: 1 adds capacitance, so a higher code is a lower frequency. The target is div at f_ref.
// For bit b (5 down to 0) the trial code is the code so far with bit b set; a trial found faster
// than the target keeps the bit.
//
// Rule: the search ends on the largest code whose frequency at SEARCH_DAC is at or above the target,
// except where that code lies less than 1/256 of f (0.39 %) above the target and its last count
// reads exactly 256: then on the code below it, a step and less than 1/256 above the target. It
// never ends on a code below the target, nor two codes from the rule's.
//
// Decision: the count of div edges in a window of W reference cycles lies within one of r W (r,
// div's frequency over the target) at any phase of div against the window: C > r W - 1 and
// C < r W + 1 (freq_count: the synchroniser's delay is the same at both ends of the window; a flop
// that resolves late moves an end by its resolution time, picoseconds of the 8 ns cycle). So a
// count above W says faster, surely, a count below W slower, and a count equal to W only that the
// trial lies within one count of the target. diff is the count against W + 1/2 in half counts,
// 2 C - 2 W - 1: odd, it is never zero, and its sign decides (fast is sure_fast: with diff odd the
// second term of its general form is never true). A count equal to W (diff = -1) is counted again
// over twice the window (a trial n counts off is 2 n off there), up to the longest, 2^WMAX = 256
// cycles, where it drops the bit. Why drop: a dropped trial within 1/256 above the target takes at
// most 1/256 from the DAC's downward room; a kept one up to 1/256 below would take it from the
// upward room, which with fast devices at 1.14 V is already short of the drift's need (below). To
// tell 1/1024 would take 1024-cycle counts (8.2 us of a cold start limited to 20 us).
//
// Windows: 32 cycles for bits 5 and 4 and 64 for bits 3 and 2, whose trials mostly lie several
// codes from the target (a 32-cycle count tells 3 % of f, about five codes; a closer trial is
// counted again); 256 for bits 1 and 0, whose trials lie within two and one codes of the target
// (1.1 and 0.6 % of f): a 128-cycle count would equal its window on most phases and be counted again
// at 256 in any case. Each count takes its window and 6 cycles (the start, the gate's synchroniser
// into div's domain and the acknowledge's back, the drain), so a search without recounts takes
// 32 + 32 + 64 + 64 + 256 + 256 + 6 x 6 = 740 cycles, and each recount twice its window more.
// Figures (tests/rtl/tb_bank_search.sv, python3 -m pytest tests/test_rtl_bank_search.py; RTL in
// Icarus, a stated law of 0.56 % a code, 16 phases of div against the windows a law): the longest
// search 1208 cycles; the rule's code at +0.085, +0.208 and +0.179 % (typical's, slow's and fast's
// at 96) is the search's end at 2, 8 and 7 of the 16 phases and the code below at the others; a
// rule's code 1.2/256 above the target, and the laws with the next code 0.15/128, 0.1/256 or, at
// bit 2's trial, 0.2/128 below it, end on the rule at every phase. Closed loop around the model
// (python3 tools/coldstart_sweep.py --seeds 16 --pols 0 on parameter files equal to the logic
// cases', the model bench's runs of b29ff13; the RTL of e7c0a84): the search took 812 to 947 cycles at typical, 812 to 876 at
// slow and 876 to 1141 at fast (fast's trial 40 lies 0.35 % below the target: 64, 128 and 256).
//
// Landing and the DAC's room: the search ends on a code at or above the target at SEARCH_DAC and
// below it by less than a step and 1/256, so the DAC lands between SEARCH_DAC (the code at the
// target: the highest landing) and the code that lowers the frequency by a step and 1/256 (the
// lowest). After calibration the tracker must follow the temperature drift either way. The
// free-running frequency falls with temperature at fixed codes, by different amounts at different
// codes (the varactor's C-V moves with Vth). A calibration at 0 C at the highest landing needs, at
// 100 C, the DAC to raise f by the drift at SEARCH_DAC; one at 100 C at the lowest landing needs, at
// 0 C, the DAC to lower f by the drift at that landing. Both must hold at every crossing of the
// supply and temperature ranges. The drift bench (benches/drift.py, onilck/drift.py; the rows
// drift_room_heating and drift_room_cooling at 1.14 and 1.26 V: transistors, the tank with bank_inj
// and inj_pair extracted and the DAC, bias and loads, each corner's devices and passives at 0 and
// 100 C; python3 benches/drift.py --corner C --vdd V on the tree of 32da6cb) finds the banks the
// search lands on at each end and gives each landing's margin in % of 16 f_ref, to codes 126 and 1,
// the worst of the two landings either side of the corner's chip:
//                      banks 0 C / 100 C   heating   cooling
//   typical, 1.14 V    31 / 28             +0.008    +0.617
//   typical, 1.26 V    30 / 28             +0.137    +0.501
//   slow, 1.14 V       27 / 26             +0.210    +1.382
//   slow, 1.26 V       27 / 25             +0.275    +1.068
//   fast, 1.14 V       34 / 32             -0.064    +0.316
//   fast, 1.26 V       34 / 31             +0.077    +0.248
// Heating with fast devices at 1.14 V is short: after a calibration at 0 C at the highest landing
// code 126 falls 0.064 % below 16 f_ref at 100 C, the tracker rails and the sequencer searches
// again on the hot die (the row drift_room_heating, pending). The fall of f from 0 to 100 C at code
// 96 is 1.16 / 0.76 / 1.20 % at typical 1.2 V / slow 1.14 V / fast 1.26 V (python3
// tools/temperature_drift.py --budget at banks 30, 26 and 34 on the tree of 67aa7d2) and 1.30 % at
// fast 1.14 V (bank 34, on 32da6cb). The rail is the tracker's integrator at an end (drift_track's
// at_end: code 127 with its whole fraction, or 0), so the DAC can sit at 127; the margins to 126
// and 1 leave its sigma-delta a code. Lowering SEARCH_DAC moves margin from cooling to heating,
// about 0.05 % a code at fast; at 92 both sides hold at every crossing (+0.128 % and +0.090 % at
// least), but the fast corner's search then lands on bank 33 and the loop locks where the DAC's
// LSB moves f most, and the loop's wander there misses lock_corners (notes/drift-budget-supply.md).
// Closed loop (the logic bench's cases ramp_heating_drift_CORNER and ramp_cooling_drift_CORNER at
// each corner's own supply: from preset codes at the two landings of bank 30 / 26 / 34, each code's
// measured fall over 640000 cycles, python3 benches/logic.py --only ... on the parameters of the
// model bench runs of 67aa7d2 with the varactor at W 84u): heating held lock within 1.27 / 1.25 /
// 1.45 ps at typical / slow / fast, the DAC from 95.9 up to 124.1 / 118.0 / 123.9; cooling within
// 1.47 / 1.41 / 1.21 ps, from 75.0 / 76.0 / 74.3 down to 47.4 / 68.4 / 27.5.
// ramp_heating_drift_fast_1v14 (fast devices at 1.14 V, its parameters and drift measured there)
// loses lock: the DAC runs from 95.9 to its top and the sequencer searches again, relocking at DAC
// 77.8 (notes/logic-search-dac-temperature.md).
//
// Failure (the target outside the bank's range at SEARCH_DAC): the search ends at code 63 with the
// tank still fast (fail_low: target below the range), or at code 0 and a final 256-cycle count at
// code 0 says the tank is slow (below 256: fail_high, target above the range), or div does not run
// (fail_dead). The sequencer then parks the codes.
`timescale 1ps / 1ps

module bank_search (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,      // one-cycle pulse
    input  logic        abort,      // a level: the search dropped (back to IDLE, no done)
    input  logic        fc_busy,    // the frequency detector has a count under way or draining
    input  logic        fc_done,
    input  logic        fc_alive,
    input  logic [12:0] fc_count,
    output logic        fc_start,   // to freq_count: held for the first idle cycle
    output logic [3:0]  fc_win,
    output logic [5:0]  bank,       // the code to apply now (the trial while counting)
    output logic        done,       // one-cycle pulse
    output logic        fail,       // with done: calibration failed
    output logic        fail_low,   // sticky flags of the last search
    output logic        fail_high,
    output logic        fail_dead
);
  localparam logic [3:0] WMAX = 4'd8;   // the longest window, 2^8 = 256 cycles

  typedef enum logic [1:0] {IDLE, MEAS, VERIFY} st_t;
  st_t        st;
  logic       want;        // a count asked for and not yet started (the detector still busy)
  logic [5:0] code, trial;
  logic [2:0] bitn;
  logic [3:0] win;

  function automatic logic [3:0] wbase(input logic [2:0] b);
    case (b)
      3'd5, 3'd4: wbase = 4'd5;
      3'd3, 3'd2: wbase = 4'd6;
      default:    wbase = WMAX;
    endcase
  endfunction

  // diff: the count against W + 1/2, in half counts (2 count - 2W - 1): odd, never zero
  logic signed [14:0] diff;
  logic               sure_fast, sure_slow, fast;
  logic [5:0]         newcode;
  logic [5:0]         nextbit;
  assign diff      = $signed({1'b0, fc_count, 1'b0}) - $signed(15'((16'd1 << (win + 4'd1)) + 16'd1));
  assign sure_fast = diff >= 15'sd1;    // a count above W: faster than the target
  assign sure_slow = diff <= -15'sd3;   // a count below W: slower
  assign fast      = sure_fast || (!sure_slow && diff >= 15'sd0);
  assign newcode   = fast ? trial : code;
  assign nextbit   = 6'd1 << (bitn - 3'd1);
  assign bank      = (st == IDLE) ? code : trial;
  assign fc_win    = win;
  // A count starts only on an idle detector: a start while it is busy (a count of the lock monitor
  // still draining after its abort) would be ignored by freq_count and the search would take the
  // next done, someone else's count, as its own.
  assign fc_start  = want && !fc_busy && !abort;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      st        <= IDLE;
      code      <= 6'd0;
      trial     <= 6'd0;
      bitn      <= 3'd5;
      win       <= 4'd5;
      want      <= 1'b0;
      done      <= 1'b0;
      fail      <= 1'b0;
      fail_low  <= 1'b0;
      fail_high <= 1'b0;
      fail_dead <= 1'b0;
    end else if (abort) begin
      // dropped (the sequencer left BANK: a reference loss, track_start, restart, seq_en cleared,
      // the time-out): no done; the code so far is kept, the next start begins again
      st   <= IDLE;
      want <= 1'b0;
      done <= 1'b0;
    end else begin
      if (fc_start) want <= 1'b0;
      done     <= 1'b0;
      case (st)
        IDLE: if (start) begin
          code      <= 6'd0;
          trial     <= 6'd32;
          bitn      <= 3'd5;
          win       <= wbase(3'd5);
          want      <= 1'b1;
          fail      <= 1'b0;
          fail_low  <= 1'b0;
          fail_high <= 1'b0;
          fail_dead <= 1'b0;
          st        <= MEAS;
        end
        MEAS: if (fc_done && !want) begin
          if (!fc_alive) begin
            fail_dead <= 1'b1;
            fail      <= 1'b1;
            done      <= 1'b1;
            st        <= IDLE;
          end else if (!sure_fast && !sure_slow && win < WMAX) begin
            win      <= win + 4'd1;   // a count equal to W: count again over twice the window
            want     <= 1'b1;
          end else if (bitn != 3'd0) begin
            code     <= newcode;
            trial    <= newcode | nextbit;
            bitn     <= bitn - 3'd1;
            win      <= wbase(bitn - 3'd1);
            want     <= 1'b1;
          end else if (newcode == 6'd63 && fast) begin
            code     <= newcode;
            fail_low <= 1'b1;
            fail     <= 1'b1;
            done     <= 1'b1;
            st       <= IDLE;
          end else if (newcode == 6'd0) begin
            code     <= 6'd0;
            trial    <= 6'd0;
            win      <= WMAX;
            want     <= 1'b1;
            st       <= VERIFY;
          end else begin
            code <= newcode;
            done <= 1'b1;
            st   <= IDLE;
          end
        end
        default: if (fc_done && !want) begin  // VERIFY: code 0 must not be slow
          if (!fc_alive || sure_slow) begin
            fail_high <= fc_alive;
            fail_dead <= !fc_alive;
            fail      <= 1'b1;
          end
          done <= 1'b1;
          st   <= IDLE;
        end
      endcase
    end
  end
endmodule
