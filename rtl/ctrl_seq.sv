// ctrl_seq: the start-up sequencer of onilck_ctrl, and lock, loss of lock and relock.
//
// States (the register STATUS[3:0] shows them):
//   0 IDLE    sequencer disabled (CTRL.seq_en = 0): injection off, codes held
//   1 BIAS    from reset: BIAS_N cycles for the bias to settle; the divider held in reset
//   2 INJOFF  injection off, the divider released; INJOFF_N cycles for the tank to run free
//   3 BANK    bank search (bank_search), the DAC at SEARCH_DAC (96). The search ends on the largest
//             bank code whose frequency at SEARCH_DAC is at or above the target, so the DAC then
//             lowers the frequency by up to one bank step. SEARCH_DAC sets the tracking room left
//             after calibration both ways: the free-running frequency falls 0.735 % of f from 0 to
//             100 C at fixed codes (the temperature run, typical), and a calibration at either end
//             of the range must follow the whole swing. From 96, at the three corners' measured laws
//             (the model bench's runs, python3 benches/model.py --corner C at each corner,
//             2026-12-19, in the logic cases of commit 162b37a), one bank step below leaves 0.90 to
//             1.13 % of reach downward and 96 leaves 0.84 to 1.17 % upward
//             (notes/logic-search-dac-temperature.md).
//   4 PULLIN  injection on, a divider reset at once and every 16 cycles (so that div's advance stays
//             within a few tank periods of the tank's phase and the detector reads the direction
//             the tank slips, or, locked, the sign of the phase), the pull-in gear (GAIN_PULL),
//             until the decisions alternate (PULL_CHANGES sign changes within 64 cycles)
//   5 ALIGN   a div_rst pulse of two cycles with the tank locked (the analog retimes its release to
//             the next reference edge): div's edge falls in the detector's slot; tracker held
//   6 FAST    drift tracking, fast gear (GAIN_FAST), FAST_N cycles at least, then until the
//             decisions alternate (as PULLIN's rule; at most PULL_MAX cycles)
//   7 ZCAL    detector-zero calibration (zero_cal): its DAC loop steps the tracker's code (the
//             bang-bang tracker held), its zero loop moves ztrim; inj_en follows its skips
//   8 SLOW    drift tracking: SLOW_FAST_N cycles in GAIN_MED (to centre the phase that the
//             calibration's gear left), then the final gear (GAIN_SLOW), until lock_detect passes
//   9 LOCKED  locked = 1, the final gear; loss of lock goes back to INJOFF (a new bank search)
//  10 RELOCK  after a reference loss: injection on (inj_q kept its value while clk was stopped, and
//             inj_en is not gated by ref_lost, so the first returning edge pulls), codes and tracker
//             held RELOCK_N cycles, then ALIGN and SLOW
//  11 FAIL    calibration failed: cal_fail = 1, codes parked (bank 32, DAC 64, ztrim 16, injection
//             off, the divider running); left only by reset or CTRL.restart
// CTRL.track_start jumps to SLOW with the preset codes (BANK, DAC, ZTRIM registers), injection on and
// the divider released at that edge; CTRL.restart goes to BIAS.
`timescale 1ps / 1ps

module ctrl_seq #(
    parameter int BIAS_N       = 32,
    parameter int INJOFF_N     = 16,
    parameter int FAST_N       = 64,
    parameter int RELOCK_N     = 12,
    parameter int PULL_CHANGES = 4,
    parameter int PULL_MAX     = 1023,
    parameter int SLOW_FAST_N  = 256,
    parameter int SEARCH_DAC   = 96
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
    input  logic [6:0] dac,
    output logic [3:0] state,
    output logic       bs_start,
    output logic       zc_start,
    output logic       zc_en,
    output logic       zc_park,     // load ztrim 16 (park)
    output logic       lock_en,
    output logic       inj_q,
    output logic       div_rst_q,
    output logic       locked_q,
    output logic       cal_fail_q,
    output logic       fail_rail_q,
    output logic       lost_seen_q,
    output logic [5:0] bank_q,
    output logic       trk_load,
    output logic [6:0] trk_val,
    output logic       trk_hold,
    output logic [1:0] gear        // 0 pull-in, 1 fast, 2 medium, 3 slow
);
  localparam logic [3:0] S_IDLE = 4'd0, S_BIAS = 4'd1, S_INJOFF = 4'd2, S_BANK = 4'd3,
                         S_PULLIN = 4'd4, S_ALIGN = 4'd5, S_FAST = 4'd6, S_ZCAL = 4'd7,
                         S_SLOW = 4'd8, S_LOCKED = 4'd9, S_RELOCK = 4'd10, S_FAIL = 4'd11;

  logic [9:0] t;          // cycles in the state
  logic       relocking;
  logic [5:0] wcnt;       // pull-in: 64-cycle window
  logic [3:0] changes;
  logic       last_bb;
  logic       rail;
  logic       tracking;   // the states where ref_event advances to RELOCK

  assign rail     = (dac == 7'd0) || (dac == 7'd127);
  assign tracking = (state == S_PULLIN) || (state == S_ALIGN) || (state == S_FAST) ||
                    (state == S_ZCAL) || (state == S_SLOW) || (state == S_LOCKED) ||
                    (state == S_RELOCK);

  // Combinational controls of the blocks, from the state.
  always_comb begin
    trk_load  = 1'b0;
    trk_val   = 7'd64;
    trk_hold  = 1'b1;
    gear      = 2'd3;
    zc_en     = (state == S_ZCAL);
    lock_en   = (state == S_SLOW) || (state == S_LOCKED);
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
        gear     = (t < 10'(SLOW_FAST_N)) ? 2'd2 : 2'd3;
      end
      S_LOCKED: trk_hold = 1'b0;
      default:  trk_hold = 1'b1;   // RELOCK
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
      inj_q       <= 1'b0;
      div_rst_q   <= 1'b1;
      locked_q    <= 1'b0;
      cal_fail_q  <= 1'b0;
      fail_rail_q <= 1'b0;
      lost_seen_q <= 1'b0;
      bank_q      <= 6'd32;
    end else begin
      bs_start  <= 1'b0;
      zc_start  <= 1'b0;
      zc_park   <= 1'b0;
      last_bb   <= bb;
      t         <= (t == '1) ? t : t + 10'd1;
      // PULLIN's and FAST's exit rule: bb's sign changes within a 64-cycle window (both states
      // clear the window on entry)
      if ((state == S_PULLIN && t >= 10'd6) || state == S_FAST) begin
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
        bank_q      <= 6'd32;
      end else if (track_start) begin
        state      <= S_SLOW;
        t          <= '0;
        relocking  <= 1'b0;
        inj_q      <= 1'b1;
        div_rst_q  <= 1'b0;
        locked_q   <= 1'b0;
        cal_fail_q <= 1'b0;
        bank_q     <= reg_bank;
      end else if (ref_event && tracking) begin
        state     <= S_RELOCK;
        t         <= '0;
        relocking <= 1'b1;
        inj_q     <= 1'b1;
        locked_q  <= 1'b0;
      end else if (ref_event && (state == S_INJOFF || state == S_BANK)) begin
        state <= S_INJOFF;   // the counts were spoilt: search again
        t     <= '0;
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
            if (!seq_en) state <= S_IDLE;
            else if (t == 10'(BIAS_N - 1)) begin
              state     <= S_INJOFF;
              t         <= '0;
              div_rst_q <= 1'b0;
            end
          end
          S_INJOFF: begin
            inj_q <= 1'b0;
            if (t == 10'(INJOFF_N - 1)) begin
              state    <= S_BANK;
              t        <= '0;
              bs_start <= 1'b1;
            end
          end
          S_BANK: begin
            bank_q <= bs_bank;
            if (bs_done) begin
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
            end else if (changes >= 4'(PULL_CHANGES) || t == 10'(PULL_MAX)) begin
              state     <= S_ALIGN;
              t         <= '0;
              div_rst_q <= 1'b1;
            end
          end
          S_ALIGN: begin
            if (t == 10'd1) div_rst_q <= 1'b0;
            if (t == 10'd6) begin
              t <= '0;
              wcnt    <= '0;
              changes <= '0;
              if (relocking) state <= S_SLOW;
              else state <= S_FAST;
              relocking <= 1'b0;
            end
          end
          S_FAST: begin
            // at least FAST_N cycles, then until the decisions alternate (PULL_CHANGES sign
            // changes within a 64-cycle window) or PULL_MAX: a tank held far from the detector's
            // zero by the injection at a large frequency error reads one sign, and the fast gear
            // walks the DAC on until it reaches the zero (notes/logic-false-lock-pullin.md)
            if ((t >= 10'(FAST_N - 1) && changes >= 4'(PULL_CHANGES)) || t == 10'(PULL_MAX)) begin
              t <= '0;
              if (zcal_en) begin
                state    <= S_ZCAL;
                zc_start <= 1'b1;
              end else state <= S_SLOW;
            end
          end
          S_ZCAL: begin
            inj_q <= ~zc_skip;
            if (zc_done) begin
              state <= S_SLOW;
              t     <= '0;
              inj_q <= 1'b1;
            end
          end
          S_SLOW: begin
            inj_q <= 1'b1;
            if (lost) begin
              state       <= S_INJOFF;
              t           <= '0;
              inj_q       <= 1'b0;
              lost_seen_q <= 1'b1;
            end else if (lock_ok) begin
              state    <= S_LOCKED;
              locked_q <= 1'b1;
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
            end
          end
          S_RELOCK: begin
            inj_q <= 1'b1;
            if (t == 10'(RELOCK_N - 1)) begin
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
      end
    end
  end
endmodule
