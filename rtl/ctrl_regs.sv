// ctrl_regs: the register block of onilck_ctrl, a small synchronous port on clk.
// A write takes reg_wdata into the register at reg_addr on the clock edge where reg_we is high;
// reg_rdata is registered: it shows the register at the reg_addr of the previous edge. Map
// (docs/logic.md has it in full):
//   0x0 CTRL      rw  [0] seq_en [1] zcal_en [2] bank_ovr [3] dac_ovr [4] ztrim_ovr [5] inj_off
//                     [6] track_start (command, reads 0) [7] restart (command, reads 0); reset 0x03
//   0x1 BANK      rw  [5:0] override and preset bank code, reset 32
//   0x2 DAC       rw  [6:0] override and preset DAC code, reset 64
//   0x3 ZTRIM     rw  [4:0] override and preset ztrim code, reset 16
//   0x4 GAIN_PULL rw  pull-in gear   {k_log2[3:0], step_log2[3:0]}, reset 0x06
//   0x5 GAIN_FAST rw  fast gear (FAST), reset 0x04
//   0x6 GAIN_MED  rw  gear of the first SLOW_FAST_N cycles of SLOW, after the zero calibration (ZCAL
//                     holds the bang-bang tracker and steps the DAC by GAIN_ZCAL), reset 0x24
//   0x7 GAIN_SLOW rw  final gear, reset 0x50
//                     (in each gear a k_log2 above 7 acts as 7, onilck_ctrl's clamp, and a step_log2
//                     above 14 as 14, drift_track's clamp to F + 6 = 14: the largest step its 15-bit
//                     code holds; 15 would shift the step out of the code and give none)
//   0x8 STATUS    ro  [3:0] state [4] locked [5] ref_lost [6] cal_fail [7] zcal_done
//   0x9 BANK_RD   ro  bank code applied
//   0xA DAC_RD    ro  DAC code applied
//   0xB ZTRIM_RD  ro  ztrim code applied
//   0xC FLAGS     ro  [0] fail_low [1] fail_high [2] fail_dead [3] fail_rail [4] ztrim_rail
//                     [5] lock_lost_seen [6] ref_loss_seen [7] zcal_timeout (the last zero
//                     calibration stopped at its MAXPER periods)
//   0xD FCOUNT_LO ro  last frequency count [7:0]; a read takes bits [12:8] of the same count into
//                     FCOUNT_HI's shadow
//   0xE FCOUNT_HI ro  [4:0] bits [12:8] of the count whose low byte FCOUNT_LO last read (read LO
//                     first: the two reads then give one 13-bit count, never halves of two)
//   0xF ID        ro  0x6C
//   0x10 DAC_FRAC  rw  [7:0] preset of the tracker's fractional code (1/256 LSB), taken with DAC by
//                      track_start; reset 0
//   0x11 GAIN_ZCAL rw  the zero calibration's DAC-loop steps {first[7:4], final[3:0]} (2^n/256 LSB,
//                      n above 14 acting as 14), reset 0x74
//   0x12 FRAC_RD   ro  the tracker's fractional code [7:0]
//   0x13 POL       rw  [0] pol_ovr (the chosen zero is [1]'s and the output pol is held at [1],
//                      but for a start's pull-in while [1] is not the kick's zero's polarity:
//                      ctrl_seq's pull_own)
//                      [1] pol_val (the override's value, and the polarity that BIAS and track_start
//                      take); reset 0
//   0x14 POL_RD    ro  [0] pol applied [1] the last polarity test's majority at trim 0 was 1 [2] at
//                      trim 31 [3] a catch flipped pol since the last start [6:4] flips since the
//                      last start (saturating at 7) [7] zero_miss: the sequence went on at the other
//                      zero (SLIP_TRIES spent)
//   0x15 FLAGS2    ro  [0] bank_timeout (the last bank search stopped at BANK_MAX cycles: FAIL)
//                      [1] slow_timeout (the last loss of lock was SLOW's time-out, SLOW_MAX cycles)
//   0x16 INJ       rw  [0] inj_ovr (the injection that acts is [1] in every state that injects)
//                      [1] inj_kick (the override's value: 1 the kick, inj_pair's pulsed tail; 0 the
//                      switch); ro [2] the kick acts now (kick_en); reset 0: the sequencer selects
//                      (the kick in PULLIN and RELOCK and while a loss is held in the states that
//                      return through RELOCK, the switch elsewhere; the switch everywhere while
//                      POL's override holds the polarity other than ZERO_POL)
//   other addresses read 0
`timescale 1ps / 1ps

module ctrl_regs (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        reg_we,
    input  logic [4:0]  reg_addr,
    input  logic [7:0]  reg_wdata,
    output logic [7:0]  reg_rdata,
    // control
    output logic [7:0]  ctrl,        // [5:0] levels; [6], [7] one-cycle command pulses
    output logic [5:0]  bank_reg,
    output logic [6:0]  dac_reg,
    output logic [4:0]  ztrim_reg,
    output logic [7:0]  dac_frac_reg,
    output logic [7:0]  gain_zcal,
    output logic [7:0]  gain_pull,
    output logic [7:0]  gain_fast,
    output logic [7:0]  gain_med,
    output logic [7:0]  gain_slow,
    output logic [1:0]  pol_reg,
    output logic [1:0]  inj_reg,
    // status
    input  logic [7:0]  status,
    input  logic [5:0]  bank_rd,
    input  logic [6:0]  dac_rd,
    input  logic [4:0]  ztrim_rd,
    input  logic [7:0]  flags,
    input  logic [12:0] fcount,
    input  logic [7:0]  frac_rd,
    input  logic [7:0]  pol_rd,
    input  logic [1:0]  flags2,
    input  logic        kick_rd
);
  logic [4:0] fcount_hi_q;   // FCOUNT_HI's shadow, taken when FCOUNT_LO is read
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      ctrl      <= 8'h03;
      bank_reg  <= 6'd32;
      dac_reg   <= 7'd64;
      ztrim_reg <= 5'd16;
      gain_pull <= 8'h06;
      gain_fast <= 8'h04;
      gain_med  <= 8'h24;
      gain_slow <= 8'h50;
      dac_frac_reg <= 8'h00;
      gain_zcal <= 8'h74;
      pol_reg   <= 2'b00;
      inj_reg   <= 2'b00;
      reg_rdata <= 8'h00;
      fcount_hi_q <= 5'd0;
    end else begin
      if (reg_addr == 5'h0D) fcount_hi_q <= fcount[12:8];
      ctrl[7:6] <= 2'b00;   // commands last one cycle
      if (reg_we) begin
        case (reg_addr)
          5'h00: ctrl      <= reg_wdata;
          5'h01: bank_reg  <= reg_wdata[5:0];
          5'h02: dac_reg   <= reg_wdata[6:0];
          5'h03: ztrim_reg <= reg_wdata[4:0];
          5'h04: gain_pull <= reg_wdata;
          5'h05: gain_fast <= reg_wdata;
          5'h06: gain_med  <= reg_wdata;
          5'h07: gain_slow <= reg_wdata;
          5'h10: dac_frac_reg <= reg_wdata;
          5'h11: gain_zcal <= reg_wdata;
          5'h13: pol_reg   <= reg_wdata[1:0];
          5'h16: inj_reg   <= reg_wdata[1:0];
          default: ;
        endcase
      end
      case (reg_addr)
        5'h00: reg_rdata <= {2'b00, ctrl[5:0]};
        5'h01: reg_rdata <= {2'b00, bank_reg};
        5'h02: reg_rdata <= {1'b0, dac_reg};
        5'h03: reg_rdata <= {3'b000, ztrim_reg};
        5'h04: reg_rdata <= gain_pull;
        5'h05: reg_rdata <= gain_fast;
        5'h06: reg_rdata <= gain_med;
        5'h07: reg_rdata <= gain_slow;
        5'h08: reg_rdata <= status;
        5'h09: reg_rdata <= {2'b00, bank_rd};
        5'h0A: reg_rdata <= {1'b0, dac_rd};
        5'h0B: reg_rdata <= {3'b000, ztrim_rd};
        5'h0C: reg_rdata <= flags;
        5'h0D: reg_rdata <= fcount[7:0];
        5'h0E: reg_rdata <= {3'b000, fcount_hi_q};
        5'h0F: reg_rdata <= 8'h6C;
        5'h10: reg_rdata <= dac_frac_reg;
        5'h11: reg_rdata <= gain_zcal;
        5'h12: reg_rdata <= frac_rd;
        5'h13: reg_rdata <= {6'd0, pol_reg};
        5'h14: reg_rdata <= pol_rd;
        5'h15: reg_rdata <= {6'd0, flags2};
        5'h16: reg_rdata <= {5'd0, kick_rd, inj_reg};
        default: reg_rdata <= 8'h00;
      endcase
    end
  end
endmodule
