// drift_track: integrates the bang-bang detector's decisions into the 7-bit varactor DAC code.
//
// Clocked by the 125 MHz reference (port clk; `ref` is a SystemVerilog keyword and cannot name a
// port). Active-low asynchronous reset rst_n.
//
// Each clock the decision bb moves an up/down accumulator by +1 or -1. When the accumulator reaches
// +K or -K the code steps by one and the accumulator clears; the code saturates at 0 and 127.
// hold freezes both the code and the accumulator.
//
// Sign (parameter BB_HIGH_LOWERS_CODE): bb = 1 means the divided output was early, i.e. the
// oscillator runs fast. DAC code 0 is the varactor's largest capacitance (lowest frequency), so an
// early decision must lower the code. With BB_HIGH_LOWERS_CODE = 1 (default), K decisions bb = 1
// in excess of bb = 0 lower the code by one; with 0, they raise it. This parameter alone sets the
// loop's sign.
//
// Reset: dac_init is loaded at reset. The code register itself resets to a constant (so that only
// ordinary asynchronous-reset flip-flops are needed); a flag `loading`, set by reset, makes the
// output show dac_init until the first clock after reset, which copies dac_init into the register.
// The first decision after reset is therefore not counted.
//
// Loop gain: the code moves by at most one LSB every K reference cycles; K is set from the model
// for the specification's drift-tracking bandwidth (at most 100 kHz). Default 4 suits short
// transistor-level runs.

`timescale 1ps / 1ps

module drift_track #(
    parameter int K                   = 4,     // accumulator threshold, >= 1
    parameter bit BB_HIGH_LOWERS_CODE = 1'b1   // loop sign, see above
) (
    input  logic       clk,        // reference clock, 125 MHz
    input  logic       rst_n,      // active-low asynchronous reset
    input  logic       bb,         // bang-bang decision: 1 = divided output early (oscillator fast)
    input  logic       hold,       // 1 freezes the code and the accumulator
    input  logic [6:0] dac_init,   // code loaded at reset
    output logic [6:0] dac         // varactor DAC code, 0 = largest capacitance
);

  // Accumulator: signed, range -K..+K.
  localparam int AW = $clog2(K + 1) + 1;
  localparam logic signed [AW-1:0] KP = AW'(K);
  localparam logic signed [AW-1:0] KN = -AW'(K);

  logic signed [AW-1:0] acc;
  logic signed [AW-1:0] acc_next;
  logic [6:0]           code;
  logic                 loading;
  logic                 lower;     // this decision pushes the code down

  assign lower    = bb ~^ BB_HIGH_LOWERS_CODE;   // bb == BB_HIGH_LOWERS_CODE
  assign acc_next = lower ? acc + AW'(1) : acc - AW'(1);
  assign dac      = loading ? dac_init : code;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      acc     <= '0;
      code    <= '0;
      loading <= 1'b1;
    end else if (loading) begin
      acc     <= '0;
      code    <= dac_init;
      loading <= 1'b0;
    end else if (!hold) begin
      if (acc_next == KP) begin
        acc <= '0;
        if (code != 7'd0) code <= code - 7'd1;
      end else if (acc_next == KN) begin
        acc <= '0;
        if (code != 7'd127) code <= code + 7'd1;
      end else begin
        acc <= acc_next;
      end
    end
  end

endmodule
