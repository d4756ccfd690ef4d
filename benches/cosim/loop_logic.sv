// loop_logic: onilck_ctrl (rtl/onilck_ctrl.sv) wrapped for ngspice's d_cosim (Icarus,
// simulation="ivlng"). One input vector and one output vector, bits MSB first as d_cosim maps them:
//
//   in_bits[3:0]   = {clk, div, bb, rst_n}                          -> instance inputs [clk div bb rst]
//   out_bits[22:0] = {dac[6:0], bank[5:0], ztrim[4:0], inj_en, kick_en, inj_hold, div_rst, pol}
//
// pol (the divider clock's polarity select) is the last bit, out_bits[0]: the instance's output list
// gains one node at its end, after div_rst's; the 20 before it keep their places.
//
// The transistor loop run starts in drift tracking from preset codes, read from plusargs in
// d_cosim's sim_args: +bank=N +dac=N +ztrim=N (defaults 32, 64, 16), +dac_frac=N (the tracker's
// fractional code in 1/2^F LSB, F = 8, default 0: onilck_ctrl's register DAC_FRAC, which track_start
// takes with DAC into the tracker's code), +gain_med=N and +gain_slow=N
// (the register values of GAIN_MED and GAIN_SLOW; the first 256 cycles of tracking use GAIN_MED),
// +hold=1 (the DAC held at the preset: CTRL.dac_ovr), +inj_en=0 (injection off: CTRL.inj_off),
// +pol=N (0 or 1, default 0: the polarity select's preset, written into the POL register's value
// bit, which track_start takes; the select is not held, so a reference loss in the run decides it
// again). +dac_init=N is taken as +dac=N.
//
// How the presets arrive: the deck gives rst_n a short high from 1 ps, low at 50 ps and high again
// at 110 ps, before the reference's first edge. At rst_n's rise this bench wrapper writes the
// registers through onilck_ctrl's register port with clock pulses of its own, 1 ps apart (BANK,
// DAC, DAC_FRAC, ZTRIM, GAIN_MED, GAIN_SLOW, POL, then CTRL with track_start), and then hands the clock over to
// the reference (clk is low then, so no edge is lost or added). The command acts at the first
// rising clk edge: from that edge the outputs show the presets (pol too) with inj_en = 1, and div_rst (high
// from reset) falls there; the analog releases the divider at the next edge. d_cosim passes an
// output change on at an input event (the reset edges and the clock give them), after its delay
// (200 ps in the loop deck).
// The wrapper only drives the register port and selects the clock during those pulses; the
// product is onilck_ctrl unchanged.

`timescale 1ps / 1ps

module loop_logic (
    input  logic [3:0]  in_bits,
    output logic [22:0] out_bits
);
  logic       clk, div, bb, rst_n;
  logic       clk_i, sclk, own;
  logic       before_ref;   // from time 0 until the reference's first rising edge
  logic       shown;        // from rst_n's first rise on
  logic       reg_we;
  logic [4:0] reg_addr;
  logic [7:0] reg_wdata;
  logic [7:0] reg_rdata;
  logic [5:0] bank;
  logic [6:0] dac;
  logic [4:0] ztrim;
  logic       inj_en, kick_en, inj_hold, div_rst, pol, locked, ref_lost, cal_fail;
  int         p_bank, p_dac, p_frac, p_ztrim, p_med, p_slow, p_hold, p_inj, p_pol;

  assign {clk, div, bb, rst_n} = in_bits;
  assign clk_i = own ? sclk : clk;

  initial begin : presets
    own = 1'b0;
    before_ref = 1'b1;
    shown = 1'b0;
    sclk = 1'b0;
    reg_we = 1'b0;
    reg_addr = 5'h00;
    reg_wdata = 8'h00;
    p_bank = 32; p_dac = 64; p_frac = 0; p_ztrim = 16; p_med = 8'h24; p_slow = 8'h50; p_hold = 0; p_inj = 1; p_pol = 0;
    void'($value$plusargs("bank=%d", p_bank));
    void'($value$plusargs("dac_init=%d", p_dac));
    void'($value$plusargs("dac=%d", p_dac));
    void'($value$plusargs("dac_frac=%d", p_frac));
    void'($value$plusargs("ztrim=%d", p_ztrim));
    void'($value$plusargs("gain_med=%d", p_med));
    void'($value$plusargs("gain_slow=%d", p_slow));
    void'($value$plusargs("hold=%d", p_hold));
    void'($value$plusargs("inj_en=%d", p_inj));
    void'($value$plusargs("pol=%d", p_pol));
    $display("loop_logic: bank=%0d dac=%0d dac_frac=%0d ztrim=%0d gain_med=0x%02x gain_slow=0x%02x hold=%0d inj_en=%0d pol=%0d",
             p_bank, p_dac, p_frac, p_ztrim, p_med, p_slow, p_hold, p_inj, p_pol);
  end

  task automatic pulse_write(input logic [4:0] addr, input logic [7:0] data);
    reg_we = 1'b1;
    reg_addr = addr;
    reg_wdata = data;
    #1 sclk = 1'b1;
    #1 sclk = 1'b0;
    reg_we = 1'b0;
  endtask

  always @(posedge rst_n) begin : write_presets
    own = 1'b1;
    pulse_write(5'h01, 8'(p_bank));
    pulse_write(5'h02, 8'(p_dac));
    pulse_write(5'h10, 8'(p_frac));
    pulse_write(5'h03, 8'(p_ztrim));
    pulse_write(5'h06, 8'(p_med));
    pulse_write(5'h07, 8'(p_slow));
    pulse_write(5'h13, (p_pol != 0) ? 8'h02 : 8'h00);   // POL: pol_val, not held
    // CTRL: seq_en, zcal_en, dac_ovr if held, inj_off if off, track_start
    pulse_write(5'h00, 8'h43 | (p_hold != 0 ? 8'h08 : 8'h00) | (p_inj == 0 ? 8'h20 : 8'h00));
    own = 1'b0;
  end

  // Until the reference's first rising edge the outputs show the presets (inj_en and div_rst high),
  // as the deck's preset voltages do: onilck_ctrl itself takes them at that edge (track_start).
  // d_cosim hands over only outputs that change, and only at an input event, and its bridges start
  // from all-zero codes: so the outputs read zero until rst_n's first rise (the deck's first input
  // event, at about 12 ps) and change to the presets there. Shown from time 0 instead, they never
  // changed before the first edge, and the analog side saw all-zero codes (an empty bank) until then.
  always @(posedge clk) before_ref <= 1'b0;
  always @(posedge rst_n) shown <= 1'b1;

  // The trace: one line a reference cycle, at the reference's fall (mid-cycle, every register of the
  // clk domain settled after the rising edge), read by the loop deck's reductions
  // (onilck/looptrace.py): the time (ps), the sequencer's state, the tracker's code {integer,
  // fraction} in 1/2^8 LSB, the DAC code driven, the tracker's gear, the trim, the polarity select,
  // the detector's output bb then (the decision the next rising edge takes), inj_en, kick_en, inj_hold, div_rst and ref_lost as the clk
  // domain sees it. Bench-only: it reads onilck_ctrl's signals by their hierarchical names.
  always @(negedge clk) if (!before_ref && !own)
    $display("loop_logic_trace: t=%0d state=%0d code=%0d dac=%0d gear=%0d ztrim=%0d pol=%0d bb=%0d inj_en=%0d kick_en=%0d inj_hold=%0d div_rst=%0d ref_lost=%0d",
             $time, u_ctrl.state, u_ctrl.trk_code, dac, u_ctrl.gear, ztrim, pol, bb,
             inj_en, kick_en, inj_hold, div_rst, u_ctrl.ref_lost_s);

  onilck_ctrl u_ctrl (
      .clk(clk_i), .rst_n(rst_n), .div(div), .bb(bb), .bank(bank), .dac(dac), .ztrim(ztrim),
      .inj_en(inj_en), .kick_en(kick_en), .inj_hold(inj_hold), .div_rst(div_rst), .pol(pol), .locked(locked), .ref_lost(ref_lost), .cal_fail(cal_fail),
      .reg_we(reg_we), .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_rdata(reg_rdata));

  assign out_bits = !shown     ? 23'd0
                  : before_ref ? {7'(p_dac), 6'(p_bank), 5'(p_ztrim), 1'b1, 1'b0, 1'b0, 1'b1, p_pol != 0}
                               : {dac, bank, ztrim, inj_en, kick_en, inj_hold, div_rst, pol};

endmodule
