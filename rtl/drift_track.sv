// drift_track: integrates the bang-bang detector's decisions into a fractional varactor DAC code
// and dithers the DAC's LSB with a first-order sigma-delta, so that the mean DAC code moves in
// steps of 1/2^F LSB.
//
// Clocked by the 125 MHz reference (port clk; `ref` is a SystemVerilog keyword and cannot name a
// port). Active-low asynchronous reset rst_n.
//
// Integrator: each clock the decision bb moves an up/down accumulator by +1 or -1. When the
// accumulator reaches +K or -K, the code steps by one fractional LSB (1/2^F of a DAC LSB) and the
// accumulator clears. The code is 7+F bits, {integer[6:0], fraction[F-1:0]}, and saturates at 0
// and at 127 + (2^F-1)/2^F. A whole DAC LSB therefore takes 2^F*K net decisions.
// hold freezes the code and the accumulator (the sigma-delta keeps running, so the DAC's mean
// stays at the held code).
//
// Sigma-delta (first order, error feedback): an F-bit accumulator adds the code's fraction every
// clock; its carry is added to the integer part. dac is a register: dac = integer + carry,
// saturated at 127. Over any 2^F consecutive clocks at a constant code the carries sum to exactly
// the fraction, so the mean of dac over 2^F clocks equals the code (below 127; at integer 127 dac
// stays 127). dac follows the code with one clock of latency. A fraction of one half gives the
// fastest pattern, the LSB alternating every clock: a 1-LSB square wave at 62.5 MHz, which the
// DAC's output filter (circuits/dac_r2r.sp) averages.
//
// Sign (parameter BB_HIGH_LOWERS_CODE): bb = 1 means the divided output was early, i.e. the
// oscillator runs fast. DAC code 0 is the varactor's largest capacitance (lowest frequency), so an
// early decision must lower the code. With BB_HIGH_LOWERS_CODE = 1 (default), K decisions bb = 1
// in excess of bb = 0 lower the code by one fractional LSB; with 0, they raise it. This parameter
// alone sets the loop's sign.
//
// Reset: dac_init is loaded at reset into the integer part, with fraction 0. The registers reset
// to constants (so that only ordinary asynchronous-reset flip-flops are needed); a flag `loading`,
// set by reset, makes the output show dac_init until the first clock after reset, which copies
// dac_init into the code and the output register. The first decision after reset is not counted.
//
// Loop gain: the code moves by at most 1/2^F LSB every K reference cycles; K and F are set from
// the model for the specification's drift-tracking bandwidth (at most 100 kHz). F >= 1.

`timescale 1ps / 1ps

module drift_track #(
    parameter int K                   = 4,     // accumulator threshold, >= 1
    parameter bit BB_HIGH_LOWERS_CODE = 1'b1,  // loop sign, see above
    parameter int F                   = 4      // fractional bits of the code, >= 1
) (
    input  logic       clk,        // reference clock, 125 MHz
    input  logic       rst_n,      // active-low asynchronous reset
    input  logic       bb,         // bang-bang decision: 1 = divided output early (oscillator fast)
    input  logic       hold,       // 1 freezes the code and the accumulator
    input  logic [6:0] dac_init,   // integer code loaded at reset (fraction 0)
    output logic [6:0] dac         // varactor DAC code, 0 = largest capacitance
);

  // Accumulator: signed, range -K..+K.
  localparam int AW = $clog2(K + 1) + 1;
  localparam logic signed [AW-1:0] KP = AW'(K);
  localparam logic signed [AW-1:0] KN = -AW'(K);
  // Code: 7 integer bits and F fractional bits.
  localparam int CW = 7 + F;
  localparam logic [CW-1:0] CODE_MAX = '1;   // 127 + (2^F-1)/2^F

  logic signed [AW-1:0] acc;
  logic signed [AW-1:0] acc_next;
  logic [CW-1:0]        code;
  logic [6:0]           code_int;
  logic [F-1:0]         code_frac;
  logic [F-1:0]         sd;        // sigma-delta error accumulator
  logic [F:0]           sd_sum;    // {carry, next error}
  logic [6:0]           dac_q;     // registered DAC code
  logic [6:0]           dac_next;
  logic                 loading;
  logic                 lower;     // this decision pushes the code down

  assign lower     = bb ~^ BB_HIGH_LOWERS_CODE;   // bb == BB_HIGH_LOWERS_CODE
  assign acc_next  = lower ? acc + AW'(1) : acc - AW'(1);
  assign code_int  = code[CW-1:F];
  assign code_frac = code[F-1:0];
  assign sd_sum    = {1'b0, sd} + {1'b0, code_frac};
  assign dac_next  = (sd_sum[F] && code_int != 7'd127) ? code_int + 7'd1 : code_int;
  assign dac       = loading ? dac_init : dac_q;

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
    end else if (!hold) begin
      if (acc_next == KP) begin
        acc <= '0;
        if (code != '0) code <= code - CW'(1);
      end else if (acc_next == KN) begin
        acc <= '0;
        if (code != CODE_MAX) code <= code + CW'(1);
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
    end else if (loading) begin
      sd    <= '0;
      dac_q <= dac_init;
    end else begin
      sd    <= sd_sum[F-1:0];
      dac_q <= dac_next;
    end
  end

endmodule
