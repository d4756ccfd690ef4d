// drift_track: integrates the bang-bang detector's decisions into a fractional varactor DAC code
// and dithers the DAC's LSB with a first-order sigma-delta, so that the mean DAC code moves in
// steps of 1/2^F LSB.
//
// Clocked by the 125 MHz reference (port clk; `ref` is a SystemVerilog keyword and cannot name a
// port). Active-low asynchronous reset rst_n.
//
// Integrator: each clock the decision bb moves an up/down accumulator by +1 or -1. When the
// accumulator reaches +T or -T (T, the threshold, is gain_k, or the parameter K when gain_k is 0),
// the code steps by 2^gain_step fractional LSBs (1/2^F of a DAC LSB each) and the accumulator
// clears. The code is 7+F bits, {integer[6:0], fraction[F-1:0]}, and saturates at 0 and at
// 127 + (2^F-1)/2^F. With gain_step = 0 a whole DAC LSB takes 2^F*T net decisions. gain_k and
// gain_step are the loop's gear, set at run time by the sequencer (onilck_ctrl). gain_step is
// clamped to F+6 (a step of 64 LSB, the largest the 7+F-bit code holds): 2^gain_step beyond it
// does not fit the code, and with F = 8 a gain_step of 15 (a register nibble can hold it) would
// shift the 1 out and give no step at all.
// at_end: the integrator sits at an end, code 0 or 127 + (2^F-1)/2^F, where decisions that push
// it further no longer move it. The rail rules read it, not dac: dac is the dithered code, which
// touches 0 while the code is still below 1 and 127 from a code above 126, one LSB short of the
// ends.
// nudge (one-cycle pulse, also under hold) steps the code by 2^gain_step fractional LSBs at once, up
// when nudge_up, down otherwise, and clears the accumulator: the detector-zero calibration's DAC loop.
// centre (one-cycle pulse) loads the code's mean over the last two windows of the lock monitor
// (win_run: its windows run; win_end: the last cycle of a window, WIN_LOG2 = 6: 64 cycles) and
// clears the accumulator: the sequencer gives it at the entry to LOCKED, whose two windows just
// passed. Why: SLOW's medium gear (1/16 LSB each 4 decisions) holds the code in a limit cycle of
// +-0.09 to +-0.16 LSB about the detector's zero, 30 to 50 cycles long (the logic bench's relock
// cases at fast and typical, on the RTL of af31574), and locked rose wherever that swing then stood
// (0.07 LSB above the later settled code at fast); the final gear, 1/8192 LSB a cycle at most,
// took 600 cycles and more to unwind it, and a reference loss in that time came back to windows of
// 57 to 61 ones of 64 against the monitor's 56 (locked 363 cycles after the return, not 171).
// The two windows' mean (128 cycles, whole periods of the swing to within one) lies within 0.03
// LSB of the settled code there. The window sums clear while win_run is low, so the first window's
// sum starts with it; the mean is rounded to the nearest 1/2^F.
// hold freezes the code and the accumulator (the sigma-delta keeps running, so the DAC's mean
// stays at the held code). load (a level) loads dac_init into the code with fraction frac_init, clears
// the accumulator and the sigma-delta and puts dac_init on dac at that same edge, every clock it
// is high.
//
// Sigma-delta (first order, error feedback): an F-bit accumulator adds the code's fraction every
// clock; its carry is added to the integer part. dac is a register: dac = integer + carry,
// saturated at 127. Over any 2^F consecutive clocks at a constant code the carries sum to exactly
// the fraction, so the mean of dac over 2^F clocks equals the code (below 127; at integer 127 dac
// stays 127). dac follows the code with one clock of latency.
//
// offset (signed codes) is added to dac after the sigma-delta, in the same register, saturating at
// 0 and 127; it does not touch the code: the zero choice's slip offsets the DAC while the tracker
// holds its code. dac_held is the same register without the offset (what a reference loss holds:
// onilck_ctrl). With offset 0 the two are equal. Both are registers, so dac has no adder or clamp
// after its flip-flops.
//
// Sign (parameter BB_HIGH_LOWERS_CODE): bb = 1 means the divided output was early, i.e. the
// oscillator runs fast. DAC code 0 is the varactor's largest capacitance (lowest frequency), so an
// early decision must lower the code. With BB_HIGH_LOWERS_CODE = 1 (default), T decisions bb = 1
// in excess of bb = 0 lower the code; with 0, they raise it. This parameter alone sets the sign.
//
// Reset: dac_init is loaded at reset into the integer part, with fraction 0. The registers reset
// to constants (so that only ordinary asynchronous-reset flip-flops are needed); a flag `loading`,
// set by reset, makes the output show dac_init until the first clock after reset, which copies
// dac_init into the code and the output register. The first decision after reset is not counted.

`timescale 1ps / 1ps

module drift_track #(
    parameter int K                   = 4,     // threshold used while gain_k is 0, 1..255
    parameter bit BB_HIGH_LOWERS_CODE = 1'b1,  // loop sign, see above
    parameter int F                   = 4      // fractional bits of the code, >= 1
) (
    input  logic         clk,        // reference clock, 125 MHz
    input  logic         rst_n,      // active-low asynchronous reset
    input  logic         bb,         // bang-bang decision: 1 = divided output early (oscillator fast)
    input  logic         hold,       // 1 freezes the code and the accumulator
    input  logic         load,       // 1 loads {dac_init, frac_init} into the code
    input  logic [6:0]   dac_init,   // integer code loaded at reset and by load
    input  logic [F-1:0] frac_init,  // fraction loaded by load (reset loads 0)
    input  logic         nudge,      // one step at once (see above)
    input  logic         nudge_up,
    input  logic [7:0]   gain_k,     // threshold T (0: the parameter K)
    input  logic [3:0]   gain_step,  // a step is 2^gain_step fractional LSBs (clamped to F+6)
    input  logic signed [7:0] offset, // added to dac (not to the code), saturating at 0 and 127
    input  logic         win_run,    // the lock monitor's windows run (its enable)
    input  logic         win_end,    // the last cycle of one of its windows
    input  logic         centre,     // load the mean of the last two windows (see above)
    output logic [6:0]   dac,        // varactor DAC code, 0 = largest capacitance
    output logic [6:0]   dac_held,   // the same register without the offset
    output logic [6+F:0] code,       // the fractional code {integer, fraction}
    output logic         at_end      // the code at 0 or at 127 + (2^F-1)/2^F
);

  localparam int AW = 10;                       // accumulator: signed, -255..+255
  localparam int CW = 7 + F;
  localparam logic [CW-1:0] CODE_MAX = '1;      // 127 + (2^F-1)/2^F
  localparam logic [7:0] KDEF = 8'(K);
  localparam logic [3:0] SMAX = (F + 6 > 15) ? 4'd15 : 4'(F + 6);   // the largest step, 2^SMAX

  logic signed [AW-1:0] acc;
  logic signed [AW-1:0] acc_next;
  logic signed [AW-1:0] thr;
  logic [CW-1:0]        stepv;
  logic [6:0]           code_int;
  logic [F-1:0]         code_frac;
  logic [F-1:0]         sd;        // sigma-delta error accumulator
  logic [F:0]           sd_sum;    // {carry, next error}
  logic [6:0]           dac_q;     // registered DAC code, the offset included
  logic [6:0]           dac_h;     // registered DAC code without the offset
  logic [6:0]           dac_next;
  logic signed [8:0]    dac_sum;   // dac_next plus the offset, before saturation
  logic [6:0]           dac_off;
  logic                 loading;
  logic                 lower;     // this decision pushes the code down
  localparam int WIN_LOG2 = 6;                  // the lock monitor's window, 64 cycles
  localparam int SW = CW + WIN_LOG2;            // a window's sum of codes
  logic [SW-1:0]        wsum;      // the present window's sum, its last cycle not yet in
  logic [SW-1:0]        wprev;     // the last window's sum
  logic [SW-1:0]        wlast;     // the window ending now, its last cycle included
  logic [SW:0]          wpair;     // the last two windows' sum, rounded
  logic [CW-1:0]        wnext;     // their mean
  logic [CW-1:0]        wmean;     // the mean, taken at each window's end

  assign thr       = AW'((gain_k == 8'd0) ? KDEF : gain_k);
  assign stepv     = CW'(1) << ((gain_step > SMAX) ? SMAX : gain_step);
  assign at_end    = (code == '0) || (code == CODE_MAX);
  assign lower     = bb ~^ BB_HIGH_LOWERS_CODE;   // bb == BB_HIGH_LOWERS_CODE
  assign acc_next  = lower ? acc + AW'(1) : acc - AW'(1);
  assign code_int  = code[CW-1:F];
  assign code_frac = code[F-1:0];
  assign sd_sum    = {1'b0, sd} + {1'b0, code_frac};
  assign dac_next  = (sd_sum[F] && code_int != 7'd127) ? code_int + 7'd1 : code_int;
  assign dac_sum   = $signed({2'b00, dac_next}) + $signed({offset[7], offset});
  assign dac_off   = dac_sum < 0 ? 7'd0 : (dac_sum > 9'sd127 ? 7'd127 : dac_sum[6:0]);
  assign dac       = loading ? dac_init : dac_q;
  assign dac_held  = loading ? dac_init : dac_h;
  assign wlast     = wsum + SW'(code);
  assign wpair     = {1'b0, wprev} + {1'b0, wlast} + (SW + 1)'(1 << WIN_LOG2);
  assign wnext     = CW'(wpair >> (WIN_LOG2 + 1));

  // The last two windows' mean of the code (centre).
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      wsum  <= '0;
      wprev <= '0;
      wmean <= '0;
    end else if (!win_run) begin
      wsum  <= '0;
      wprev <= '0;
    end else if (win_end) begin
      wsum  <= '0;
      wprev <= wlast;
      wmean <= wnext;
    end else begin
      wsum <= wlast;
    end
  end

  // Integrator: decisions -> fractional code.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      acc     <= '0;
      code    <= '0;
      loading <= 1'b1;
    end else if (loading) begin
      acc     <= '0;
      code    <= {dac_init, {F{1'b0}}};
      loading <= 1'b0;
    end else if (load) begin
      acc     <= '0;
      code    <= {dac_init, frac_init};
    end else if (nudge) begin
      acc  <= '0;
      code <= nudge_up ? ((code > CODE_MAX - stepv) ? CODE_MAX : code + stepv)
                       : ((code < stepv) ? '0 : code - stepv);
    end else if (centre) begin
      acc  <= '0;
      code <= wmean;
    end else if (!hold) begin
      if (acc_next >= thr) begin
        acc  <= '0;
        code <= (code < stepv) ? '0 : code - stepv;
      end else if (acc_next <= -thr) begin
        acc  <= '0;
        code <= (code > CODE_MAX - stepv) ? CODE_MAX : code + stepv;
      end else begin
        acc <= acc_next;
      end
    end
  end

  // Sigma-delta: fraction -> carry on the integer part, every clock (also under hold).
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      sd    <= '0;
      dac_q <= '0;
      dac_h <= '0;
    end else if (loading || load) begin
      sd    <= '0;
      dac_q <= dac_init;
      dac_h <= dac_init;
    end else begin
      sd    <= sd_sum[F-1:0];
      dac_q <= dac_off;
      dac_h <= dac_next;
    end
  end

endmodule
