// onilck_ctrl: the logic of onilck (top). Synthesisable SystemVerilog, clocked by the 125 MHz
// reference on clk (`ref` is a keyword), active-low asynchronous reset rst_n.
//
// Blocks: ctrl_seq (start-up sequencer, lock and relock), bank_search and freq_count (the counter
// frequency detector on div), drift_track (the bang-bang decisions into the DAC code), zero_cal
// (detector-zero calibration by pulse skipping), lock_detect, ref_loss (div domain), ctrl_regs
// (register port), sync2. docs/logic.md describes the ports, the register map and the states.
//
// Clock domains: clk, and div (the divided tank clock, asynchronous to clk). The div domain holds
// the frequency detector's counter and the reference-loss detector; its reset is rst_n, asserted
// asynchronously and released through two div flops. Crossings: the count window (a level, two
// flops), its acknowledge back (two flops), the count (a multi-bit value taken only while it is
// stable), ref_lost (an output from the div domain, and two flops into clk), loss_tog (a toggle,
// two flops and an edge detector).
//
// Outputs: bank, dac, ztrim, div_rst, pol, locked and cal_fail are registers of the clk domain (bank
// and ztrim pass a mux whose select is a register bit of CTRL, ztrim also the polarity test's mux of
// codes 0 and 31, whose select is the sequencer's state; pol is ctrl_seq's register pol_q, which
// follows POL's value bit while POL.pol_ovr holds the select);
// inj_en and kick_en are inj_q (a register of the clk domain, with CTRL.inj_off) gated by the
// injection's select, in which ref_hold (from the div domain) picks the kick while a loss is held;
// inj_hold is ref_hold with the kick acting ("The injection that acts", below). Without the
// reference there is no edge and so no pulse, and the first returning edge gives the kick.
`timescale 1ps / 1ps

module onilck_ctrl #(
    parameter int F = 8   // fractional bits of the DAC code
) (
    input  logic       clk,        // reference, 125 MHz
    input  logic       rst_n,      // asynchronous, active low
    input  logic       div,        // divided tank clock, 125 MHz in lock, asynchronous to clk
    input  logic       bb,         // bang-bang decision for this cycle: 1 = div early (tank fast)
    output logic [5:0] bank,       // cap bank, 1 adds capacitance
    output logic [6:0] dac,        // varactor DAC, 0 = largest capacitance
    output logic [4:0] ztrim,      // detector-zero trim, 16 nominal, higher = refd later
    output logic       inj_en,     // the switch's injection on
    output logic       kick_en,    // the kick's injection on (inj_pair's pulsed tail)
    output logic       inj_hold,   // pulse_gen: switch off, kick on, while a loss is held (async)
    output logic       div_rst,    // divider reset request, active high
    output logic       pol,        // divider clock polarity: 1 = div counts the opposite tank edge
    output logic       locked,
    output logic       ref_lost,
    output logic       cal_fail,
    input  logic       reg_we,
    input  logic [4:0] reg_addr,
    input  logic [7:0] reg_wdata,
    output logic [7:0] reg_rdata
);
  // ---- resets and the div domain
  logic div_rst_n;
  sync2 u_div_rst (.clk(div), .rst_n(rst_n), .d(1'b1), .q(div_rst_n));

  // ---- registers
  logic [7:0] ctrl, gain_pull, gain_fast, gain_med, gain_slow, gain_zcal, dac_frac_reg, status, flags;
  logic [1:0] pol_reg;   // POL register: {pol_val, pol_ovr}
  logic [1:0] inj_reg;   // INJ register: {inj_kick, inj_ovr}
  logic       kick_st, loss_kick, ksel;
  logic [7:0] pol_rd;
  logic [5:0] bank_reg;
  logic [6:0] dac_reg;
  logic [4:0] ztrim_reg;
  logic       seq_en, zcal_en, bank_ovr, dac_ovr, ztrim_ovr, inj_off, track_start, restart;
  assign {restart, track_start, inj_off, ztrim_ovr, dac_ovr, bank_ovr, zcal_en, seq_en} = ctrl;

  // ---- frequency detector, shared by the bank search and the lock detector
  logic        fc_start, fc_busy, fc_done, fc_alive;
  logic [3:0]  fc_win, fc_win_q;
  logic [12:0] fc_count;
  logic        bs_fc_start;
  logic [3:0]  bs_fc_win;
  logic        lock_en;
  logic [3:0]  state;
  logic        mon_start;
  logic        mon_long;   // ctrl_seq: the monitor's counts 1024 cycles long in SLOW (after presets)

  // Every count starts clean, and a count under way is dropped when its user leaves: at each change
  // of lock_en (the monitor starting, e.g. with a 1024-cycle count of LOCKED under way across a
  // reference loss, or stopping, e.g. at a loss of lock: the bank search that follows must not take
  // the monitor's count as its own), and whenever a count is under way with neither the monitor
  // nor the search (BANK) using it (BANK left by a reference loss, track_start, restart or seq_en).
  // freq_count drains a dropped count without a done; bank_search starts a count only on an idle
  // detector.
  logic lock_en_q, fc_abort;
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) lock_en_q <= 1'b0;
    else lock_en_q <= lock_en;
  end
  assign fc_abort = (lock_en != lock_en_q) || (fc_busy && !lock_en && state != 4'd3);
  freq_count u_fc (
      .clk(clk), .rst_n(rst_n), .div(div), .div_rst_n(div_rst_n), .start(fc_start), .abort(fc_abort),
      .win_log2(fc_win), .busy(fc_busy), .done(fc_done), .alive(fc_alive), .count(fc_count),
      .win_q(fc_win_q));

  // While tracking (SLOW, LOCKED) the detector counts back to back: 64-cycle windows before lock,
  // 1024 in lock (a slip of more than 16 ps a cycle shows as two counts).
  assign mon_start = lock_en && !fc_busy && !fc_done;
  assign fc_start  = bs_fc_start | mon_start;
  assign fc_win    = lock_en ? ((state == 4'd9 || mon_long) ? 4'd10 : 4'd6) : bs_fc_win;

  // ---- bank search
  logic       bs_start, bs_done, bs_fail, fail_low, fail_high, fail_dead;
  logic [5:0] bs_bank;
  bank_search u_bs (
      .clk(clk), .rst_n(rst_n), .start(bs_start), .abort(state != 4'd3), .fc_busy(fc_busy),
      .fc_done(fc_done && !lock_en),
      .fc_alive(fc_alive), .fc_count(fc_count), .fc_start(bs_fc_start), .fc_win(bs_fc_win),
      .bank(bs_bank), .done(bs_done), .fail(bs_fail), .fail_low(fail_low),
      .fail_high(fail_high), .fail_dead(fail_dead));

  // ---- reference loss (div domain) and its crossing
  logic ref_lost_d, loss_tog, loss_tog_s, loss_tog_q, ref_lost_s, ref_event, refloss_seen;
  ref_loss u_rl (.clk(clk), .rst_n(rst_n), .div(div), .div_rst_n(div_rst_n),
                 .ref_lost(ref_lost_d), .loss_tog(loss_tog));
  sync2 u_tog (.clk(clk), .rst_n(rst_n), .d(loss_tog), .q(loss_tog_s));
  sync2 u_lost (.clk(clk), .rst_n(rst_n), .d(ref_lost_d), .q(ref_lost_s));
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      loss_tog_q   <= 1'b0;
      refloss_seen <= 1'b0;
    end else begin
      loss_tog_q <= loss_tog_s;
      if (ref_event) refloss_seen <= 1'b1;
      if (restart) refloss_seen <= 1'b0;
    end
  end
  assign ref_event = loss_tog_s ^ loss_tog_q;

  // ---- sequencer
  logic       zc_start, zc_en, zc_park, zc_skip, zc_done, zc_rail, zc_timeout;
  logic       zc_move, zc_up;
  logic [3:0] zc_step;
  logic       lock_ok, lost, inj_q, div_rst_q, locked_q, cal_fail_q, fail_rail, lost_seen;
  logic       bb_void;     // the decision read the divider held in reset (ctrl_seq)
  logic [5:0] bank_q;
  logic       trk_load, trk_hold;
  logic       trk_centre, win_end;   // the code's mean loaded at LOCKED's entry (drift_track)
  logic [6:0] trk_val, dac_trk, dac_held;
  logic       trk_end;     // the tracker's integrator at an end: ctrl_seq's rail
  logic [1:0] gear;
  logic       zcal_done;
  logic       pol_q, probe, probe_hi, pol_b0, pol_b31, pol_caught;
  logic [2:0] pol_flips;
  logic signed [7:0] slip_off;
  logic signed [2:0] slip_bk;
  logic       zero_miss, bank_tmo, slow_tmo;
  logic       trk_low;     // the tracker's code below FLAT_CODE (the slip's bank step there)
  // An override's applied value (ctrl_seq restarts the lock monitor when it changes while tracking)
  logic [20:0] ovr_v, ovr_q;
  logic        ovr_chg;
  assign ovr_v = {bank_ovr, bank_ovr ? bank_reg : 6'd0, dac_ovr, dac_ovr ? dac_reg : 7'd0,
                  ztrim_ovr, ztrim_ovr ? ztrim_reg : 5'd0};
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) ovr_q <= '0;
    else ovr_q <= ovr_v;
  end
  assign ovr_chg = ovr_v != ovr_q;

  ctrl_seq u_seq (
      .clk(clk), .rst_n(rst_n), .seq_en(seq_en), .zcal_en(zcal_en), .track_start(track_start),
      .restart(restart), .reg_bank(bank_reg), .reg_dac(dac_reg), .bs_done(bs_done),
      .bs_fail(bs_fail), .bs_bank(bs_bank), .zc_done(zc_done), .zc_skip(zc_skip),
      .lock_ok(lock_ok), .lost(lost), .ref_event(ref_event), .bb(bb),
      .trk_end(trk_end), .state(state), .bs_start(bs_start), .zc_start(zc_start), .zc_en(zc_en),
      .zc_park(zc_park), .lock_en(lock_en), .mon_long(mon_long), .inj_q(inj_q), .kick_st(kick_st), .loss_kick(loss_kick),
      .div_rst_q(div_rst_q), .bb_void(bb_void), .locked_q(locked_q), .cal_fail_q(cal_fail_q),
      .fail_rail_q(fail_rail), .lost_seen_q(lost_seen), .bank_q(bank_q), .trk_load(trk_load), .trk_centre(trk_centre),
      .trk_val(trk_val), .trk_hold(trk_hold), .gear(gear), .zc_rail(zc_rail),
      .pol_preset(pol_reg[1]), .pol_hold(pol_reg[0]), .kick_pull(!inj_reg[0] || inj_reg[1]), .ztrim_hold(ztrim_ovr), .trk_low(trk_low),
      .ovr_chg(ovr_chg), .slip_bk(slip_bk), .bank_tmo_q(bank_tmo), .slow_tmo_q(slow_tmo), .pol_q(pol_q),
      .probe(probe), .probe_hi(probe_hi), .pol_b0_q(pol_b0), .pol_b31_q(pol_b31),
      .pol_caught_q(pol_caught), .pol_flips_q(pol_flips), .slip_off(slip_off),
      .zero_miss_q(zero_miss));

  // ---- drift tracking
  logic [7:0] gsel;
  logic [7:0] gain_k;
  logic [3:0] k_log2;
  // The tracker's fractional code: its fraction reads in FRAC_RD (the benches read the whole code by
  // its hierarchical name).
  logic [6+F:0] trk_code;
  logic [F-1:0] trk_frac;
  always_comb begin
    case (gear)
      2'd0:    gsel = gain_pull;
      2'd1:    gsel = gain_fast;
      2'd2:    gsel = gain_med;
      default: gsel = gain_slow;
    endcase
  end
  // The final gear in the varactor's flat part: below code FLAT_CODE (60, the knee of the measured
  // law, whose points are codes 0, 60, 78, 94, 108 and 127) the varactor moves f by 70 to 99 ppm an
  // LSB at the three corners' laws, 4 to 6 times less than at its steepest (361 to 406 ppm an LSB,
  // where drift_bw is measured), and the final gear's slew (1/8192 LSB a cycle, 8 to 12 ppb of f a
  // cycle there) could not follow the temperature ramp of 0.735 % over 320000 cycles (23 ppb a
  // cycle) that a calibration at the lowest landing cools into: the decisions ran one way for 4095
  // cycles and lock_detect declared the lock lost (the logic bench's ramp_cooling cases at the three
  // corners; with the knee at 56 the four codes above it still did). There the gear takes 4 times
  // the step (k_log2 less 2): a loop gain of 280 to 396 ppm an LSB on the law, so the loop's
  // bandwidth stays within 1.1 times the steepest point's (drift_bw 58 to 80 kHz there). The law is
  // linear between its points: what the real varactor does between codes 60 and 78 was not
  // measured, and just below 60 its gain may lie above the law's, which the boost multiplies.
  localparam int FLAT_CODE = 60;
  logic [3:0] k_sel;
  logic       flat;
  assign k_sel  = (gsel[7:4] > 4'd7) ? 4'd7 : gsel[7:4];
  assign trk_low = trk_code[6+F:F] < 7'(FLAT_CODE);
  assign flat    = (gear == 2'd3) && trk_low;
  assign k_log2 = !flat ? k_sel : ((k_sel > 4'd2) ? k_sel - 4'd2 : 4'd0);
  assign gain_k = 8'd1 << k_log2;

  // The fraction preset (DAC_FRAC) is taken with the DAC preset by track_start only.
  assign trk_frac = (track_start && !dac_ovr) ? F'(dac_frac_reg) : '0;
  drift_track #(.K(1), .BB_HIGH_LOWERS_CODE(1'b1), .F(F)) u_trk (
      .clk(clk), .rst_n(rst_n), .bb(bb), .hold(trk_hold || ref_lost_s || bb_void),
      .load(trk_load || dac_ovr), .dac_init(dac_ovr ? dac_reg : trk_val), .frac_init(trk_frac),
      .nudge(zc_move && zc_en && !ref_lost_s), .nudge_up(zc_up), .gain_k(gain_k),
      .gain_step(zc_en ? zc_step : gsel[3:0]), .offset(ref_event ? 8'sd0 : slip_off),
      .win_run(lock_en), .win_end(win_end), .centre(trk_centre && !dac_ovr),
      .dac(dac_trk), .dac_held(dac_held), .code(trk_code), .at_end(trk_end));

  // ---- detector-zero calibration
  logic [4:0] ztrim_cal;
  zero_cal u_zc (
      .clk(clk), .rst_n(rst_n), .start(zc_start), .en(zc_en), .load(zc_park || track_start),
      .load_val(track_start ? ztrim_reg : 5'd16), .bb(bb), .step_first(gain_zcal[7:4]),
      .step_final(gain_zcal[3:0]), .ztrim(ztrim_cal), .skip(zc_skip), .dac_move(zc_move),
      .dac_up(zc_up), .dac_step(zc_step), .done(zc_done), .at_rail(zc_rail),
      .timeout(zc_timeout));
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) zcal_done <= 1'b0;
    else if (zc_start || restart) zcal_done <= 1'b0;
    else if (zc_done) zcal_done <= 1'b1;
  end

  // ---- lock
  lock_detect u_ld (
      .clk(clk), .rst_n(rst_n), .en(lock_en), .bb(bb), .rail(trk_end), .fc_done(fc_done),
      .fc_count(fc_count), .fc_win(fc_win_q), .lock_ok(lock_ok), .lost(lost), .win_end(win_end));

  // ---- outputs
  // The codes a reference loss holds. A loss stops clk, so no register of the clk domain can take
  // the slip's offset (DAC) or step (bank) off while it lasts: ref_hold, from the div domain's
  // ref_lost and the loss's toggle not yet seen by the clk domain (loss_tog against loss_tog_q),
  // selects the codes without them, from the loss's detection (LOSS_N div cycles) until the edge
  // at which the sequencer takes the loss (ref_event: RELOCK, the offset and the step cleared in
  // that edge's registers). Each input of the two muxes is a register and static while clk is
  // stopped, so the output changes once at the select's change, from one code to the other (a bit
  // may settle a gate delay after another: the DAC's output filter, 31 to 44 ns, sees none of it).
  logic ref_hold;
  assign ref_hold = ref_lost_d || (loss_tog ^ loss_tog_q);
  assign bank     = bank_ovr ? bank_reg : (ref_hold ? bank_q - 6'(slip_bk) : bank_q);
  // the zero choice's slip offsets the DAC (drift_track adds it in its output register, saturating
  // at the DAC's ends); 0 elsewhere
  assign dac      = ref_hold ? dac_held : dac_trk;
  assign ztrim    = ztrim_ovr ? ztrim_reg : (probe ? (probe_hi ? 5'd31 : 5'd0) : ztrim_cal);
  assign pol      = pol_q;   // the register; POL's override reaches it through ctrl_seq
  // The injection that acts: the kick where the sequencer's state asks for it (kick_st: PULLIN and
  // RELOCK), the switch elsewhere; INJ.inj_ovr names one for every state that injects. Both
  // enables are inj_q gated by registers of the clk domain (the state, INJ), so each changes only
  // just after a clk edge and never are both high; pulse_gen retimes both, as it did inj_en alone,
  // through latches that take them at the reference's fall, 4 ns after the edge.
  // A loss in a state that returns through RELOCK (loss_kick) selects the kick from its detection
  // (ref_hold) on, so that the tank meets the kick's pull, with its one stable zero, from the first
  // returning edge: the switch's pulses before the sequencer takes the loss (two or three edges)
  // would first move the tank toward the switch's other zero, where the kick's unstable zero lies.
  // ref_hold changes only while clk is stopped or just after the edge at which the sequencer takes
  // the loss (RELOCK's kick_st rises at that edge), and pulse_gen takes the enables at the
  // reference's fall. Those flip-flops still hold the enables from before a loss in which the
  // reference stopped low, so inj_hold (ref_hold with the kick acting) holds the switch off and the
  // kick on after them, asynchronously (pulse_gen's NOR2s on en and ken): the first returning edge
  // gives the kick. inj_hold falls at the edge at which the sequencer takes the loss, when those
  // flip-flops have held inj_en low and kick_en high since the first returning fall.
  assign ksel     = inj_reg[0] ? inj_reg[1] : (kick_st || (ref_hold && loss_kick));
  assign inj_en   = inj_q && !inj_off && !ksel;
  assign kick_en  = inj_q && !inj_off && ksel;
  assign inj_hold = ref_hold && kick_en;
  assign div_rst  = div_rst_q;
  assign locked   = locked_q && !ref_lost_d;
  assign ref_lost = ref_lost_d;
  assign cal_fail = cal_fail_q;

  assign status = {zcal_done, cal_fail_q, ref_lost_s, locked_q, state};
  assign pol_rd = {zero_miss, pol_flips, pol_caught, pol_b31, pol_b0, pol};
  assign flags  = {zc_timeout, refloss_seen, lost_seen, zc_rail, fail_rail, fail_dead, fail_high,
                   fail_low};

  ctrl_regs u_regs (
      .clk(clk), .rst_n(rst_n), .reg_we(reg_we), .reg_addr(reg_addr), .reg_wdata(reg_wdata),
      .reg_rdata(reg_rdata), .ctrl(ctrl), .bank_reg(bank_reg), .dac_reg(dac_reg),
      .ztrim_reg(ztrim_reg), .dac_frac_reg(dac_frac_reg), .gain_zcal(gain_zcal), .gain_pull(gain_pull), .gain_fast(gain_fast), .gain_med(gain_med),
      .gain_slow(gain_slow), .status(status), .bank_rd(bank), .dac_rd(dac), .ztrim_rd(ztrim),
      .flags(flags), .fcount(fc_count), .frac_rd(trk_code[F-1:0]), .pol_reg(pol_reg),
      .inj_reg(inj_reg), .pol_rd(pol_rd), .flags2({slow_tmo, bank_tmo}), .kick_rd(kick_en));
endmodule
