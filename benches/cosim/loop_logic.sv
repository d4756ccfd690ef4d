// loop_logic: the logic that acts during a closed-loop ngspice run, wrapped for d_cosim (Icarus,
// simulation="ivlng"). One input vector and one output vector, bits MSB first as d_cosim maps them:
//
//   in_bits[2:0]   = {clk, bb, rst_n}                 -> instance inputs  [ clk bb rst_n ]
//   out_bits[13:0] = {dac[6:0], bank[5:0], inj_en}    -> instance outputs [ d6 .. d0 b5 .. b0 inj_en ]
//
// clk is the reference (125 MHz), bb the bang-bang decision (1 = divided output early), rst_n the
// active-low reset. The bank code, the initial DAC code and inj_en are presets, read from plusargs
// in d_cosim's sim_args (which reach the vvp: sim_args = ["build/cosim/loop_logic.vvp" "+bank=33"
// "+dac_init=66"]). A missing plusarg leaves the parameter's default. "+hold=1" freezes the drift
// tracker (open loop: for finding the detector's threshold delay at a known code). The drift
// tracker's threshold K, its fractional bits F and its sign are parameters, set at build time
// (benches/cosim/build.sh, iverilog -P).
//
// This wrapper is a bench file (it reads plusargs in an initial block); the synthesisable logic is
// rtl/drift_track.sv.

`timescale 1ps / 1ps

module loop_logic #(
    parameter int K                   = 4,
    parameter bit BB_HIGH_LOWERS_CODE = 1'b1,
    parameter int F                   = 4,
    parameter int BANK                = 32,
    parameter int DAC_INIT            = 64,
    parameter int INJ_EN              = 1
) (
    input  logic [2:0]  in_bits,
    output logic [13:0] out_bits
);

  logic       clk, bb, rst_n;
  logic [6:0] dac;
  logic [6:0] dac_init;
  logic [5:0] bank;
  logic       inj_en;
  logic       hold;

  assign {clk, bb, rst_n} = in_bits;

  initial begin : presets
    int value;  // verilator lint_off UNUSEDSIGNAL
    bank     = 6'(BANK);
    dac_init = 7'(DAC_INIT);
    inj_en   = 1'(INJ_EN);
    hold     = 1'b0;
    if ($value$plusargs("bank=%d", value)) bank = 6'(value);
    if ($value$plusargs("dac_init=%d", value)) dac_init = 7'(value);
    if ($value$plusargs("inj_en=%d", value)) inj_en = 1'(value);
    if ($value$plusargs("hold=%d", value)) hold = 1'(value);
    $display("loop_logic: bank=%0d dac_init=%0d inj_en=%0d hold=%0d K=%0d F=%0d", bank, dac_init,
             inj_en, hold, K, F);
  end

  drift_track #(.K(K), .BB_HIGH_LOWERS_CODE(BB_HIGH_LOWERS_CODE), .F(F)) u_drift (
      .clk(clk), .rst_n(rst_n), .bb(bb), .hold(hold), .dac_init(dac_init), .dac(dac));

  assign out_bits = {dac, bank, inj_en};

endmodule
