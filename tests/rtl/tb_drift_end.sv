// Unit test of rtl/drift_track.sv's gear clamp and its at_end output in Icarus, with F = 8 (the
// fractional bits onilck_ctrl uses) and K = 1 (one net decision a step):
//   - every gain_step 0..15 steps the code by 2^min(gain_step, F+6) fractional LSBs: 15 steps like 14
//     (1 << 15 is 0 in the 15-bit code, which gave no step before the clamp), both by decisions and
//     by nudge, up and down, and no gain_step gives a step of 0;
//   - at_end is 1 exactly at code 0 and at 127 + 255/256: not at 0 + 1/256, not at 126 + x where dac
//     already dithers to 127, not at 127.0 nor at 127 + 254/256, where the code can still move;
//   - centre loads the mean of the last two windows of the code (win_end the last cycle of each,
//     64 cycles), rounded to the nearest 1/256: 60 and 62 give 61, 60 + 1/256 and 60 + 2/256 give
//     60 + 2/256 (1.5/256 rounded up, not truncated), and a third window moves the mean to the last
//     two (62 and 64 give 63); without centre the windows leave the code alone;
//   - at_end and dac have no X or Z at any clock after reset.
// The code is read by its hierarchical name. Prints one line per failed check and a closing
// "tb_drift_end: N passed, N failed" line; finishes with a non-zero status on any failure.

`timescale 1ps / 1ps

module tb_drift_end;
  localparam int F = 8;
  localparam int CW = 7 + F;
  localparam time HALF = 4000;        // 125 MHz

  logic          clk = 1'b0;
  logic          rst_n = 1'b0;
  logic          bb = 1'b0;
  logic          hold = 1'b1;          // held but for the clocks a check decides
  logic          load = 1'b0;
  logic [6:0]    dac_init = 7'd64;
  logic [F-1:0]  frac_init = '0;
  logic          nudge = 1'b0;
  logic          nudge_up = 1'b0;
  logic [3:0]    gain_step = 4'd0;
  logic          win_run = 1'b0;
  logic          win_end = 1'b0;
  logic          centre = 1'b0;
  logic [6:0]    dac;
  logic [CW-1:0] code;
  logic          at_end;
  logic          after_reset = 1'b0;

  int passed = 0;
  int failed = 0;
  int unknowns = 0;
  int seen_127 = 0;

  drift_track #(.K(1), .BB_HIGH_LOWERS_CODE(1'b1), .F(F)) dut (
      .clk(clk), .rst_n(rst_n), .bb(bb), .hold(hold), .load(load), .dac_init(dac_init),
      .frac_init(frac_init), .nudge(nudge), .nudge_up(nudge_up), .gain_k(8'd0),
      .gain_step(gain_step), .offset(8'sd0), .win_run(win_run), .win_end(win_end),
      .centre(centre), .dac(dac), .dac_held(), .code(code), .at_end(at_end));

  always #HALF clk = ~clk;
  always @(posedge clk) if (after_reset && ($isunknown(dac) || $isunknown(at_end))) unknowns++;

  task automatic pass_if(input string what, input bit ok, input string got);
    if (ok) passed++;
    else begin
      failed++;
      $display("FAIL %s: %s", what, got);
    end
  endtask

  // Load {integer, fraction} into the code (load held one clock), then wait for the edge after.
  task automatic set_code(input logic [6:0] i, input logic [F-1:0] f);
    @(negedge clk);
    dac_init = i;
    frac_init = f;
    load = 1'b1;
    @(negedge clk) load = 1'b0;
  endtask

  // One decision, the code held before and after it (bb = 1 lowers the code; K = 1, so one
  // decision is one step).
  task automatic decide(input logic value);
    @(negedge clk);
    bb = value;
    hold = 1'b0;
    @(negedge clk) hold = 1'b1;
  endtask

  task automatic one_nudge(input logic up);
    @(negedge clk);
    nudge = 1'b1;
    nudge_up = up;
    @(negedge clk) nudge = 1'b0;
  endtask

  // One window of 64 cycles (the code held): its last cycle with win_end, and with the code loaded
  // to {i, f} in that same cycle, so that the next window holds the new code in all its 64 cycles.
  task automatic window_then(input logic [6:0] i, input logic [F-1:0] f);
    repeat (63) @(negedge clk);
    dac_init = i;
    frac_init = f;
    load = 1'b1;
    win_end = 1'b1;
    @(negedge clk);
    load = 1'b0;
    win_end = 1'b0;
  endtask

  task automatic centre_now();
    @(negedge clk) centre = 1'b1;
    @(negedge clk) centre = 1'b0;
  endtask

  function automatic int want_step(input int g);
    want_step = 1 << ((g > F + 6) ? F + 6 : g);
  endfunction

  initial begin
    int c0, got, w;
    @(negedge clk) rst_n = 1'b1;
    @(posedge clk) #1000 after_reset = 1'b1;

    // The step of every gear setting, by decisions and by nudge, up and down, from the middle.
    for (int g = 0; g < 16; g++) begin
      w = want_step(g);
      gain_step = 4'(g);
      set_code(7'd63, 8'd0);          // 63 + 0/256: room for 64 LSB either way
      c0 = int'(code);
      decide(1'b0);                    // late: raises the code
      got = int'(code) - c0;
      decide(1'b1);                    // early: lowers it back
      pass_if($sformatf("gain_step %0d: a late decision raises the code by %0d/256", g, w),
              got == w, $sformatf("step %0d/256", got));
      pass_if($sformatf("gain_step %0d: an early one lowers it back", g), int'(code) == c0,
              $sformatf("code %0d, expected %0d", code, c0));
      pass_if($sformatf("gain_step %0d: the step is not zero", g), got != 0, "no step");
      set_code(7'd63, 8'd0);
      c0 = int'(code);
      one_nudge(1'b1);
      got = int'(code) - c0;
      pass_if($sformatf("gain_step %0d: nudge up by %0d/256", g, w), got == w,
              $sformatf("step %0d/256", got));
      one_nudge(1'b0);
      pass_if($sformatf("gain_step %0d: nudge down by %0d/256", g, w), int'(code) == c0,
              $sformatf("code %0d, expected %0d", code, c0));
    end
    gain_step = 4'd15;
    pass_if("gain_step 15 steps like 14", want_step(15) == want_step(14) && want_step(15) != 0, "");

    // at_end, fine steps (gain_step 0: 1/256 a decision).
    gain_step = 4'd0;
    set_code(7'd0, 8'd1);
    pass_if("at_end low at 0 + 1/256", at_end === 1'b0, $sformatf("code %0d", code));
    decide(1'b1);                      // early: lowers the code to 0
    pass_if("code reaches 0", code === '0, $sformatf("code %0d", code));
    pass_if("at_end high at 0", at_end === 1'b1, $sformatf("code %0d", code));
    decide(1'b1);
    pass_if("at_end stays high at 0 against early decisions", at_end === 1'b1 && code === '0,
            $sformatf("code %0d", code));
    decide(1'b0);                      // late: leaves 0
    pass_if("at_end falls when the code leaves 0", at_end === 1'b0, $sformatf("code %0d", code));

    // At 126 + 200/256 dac dithers to 127 (the rail rule's old reading); the integrator is far
    // from its end. Held: the sigma-delta runs.
    set_code(7'd126, 8'd200);
    seen_127 = 0;
    repeat (32) begin
      @(negedge clk);
      if (dac == 7'd127) seen_127++;
      pass_if("at_end low at 126 + 200/256", at_end === 1'b0, $sformatf("code %0d", code));
    end
    pass_if("dac touches 127 from 126 + 200/256", seen_127 > 0, "dac never 127");
    set_code(7'd127, 8'd0);
    pass_if("at_end low at 127.0", at_end === 1'b0, $sformatf("code %0d", code));
    set_code(7'd127, 8'd254);
    pass_if("at_end low at 127 + 254/256", at_end === 1'b0, $sformatf("code %0d", code));
    decide(1'b0);                      // late: raises the code to the top
    pass_if("code reaches 127 + 255/256", code === {7'd127, 8'hFF}, $sformatf("code %0d", code));
    pass_if("at_end high at 127 + 255/256", at_end === 1'b1, $sformatf("code %0d", code));
    decide(1'b0);
    pass_if("at_end stays high at the top against late decisions", at_end === 1'b1,
            $sformatf("code %0d", code));
    decide(1'b1);                      // early: leaves the top
    pass_if("at_end falls when the code leaves the top", at_end === 1'b0, $sformatf("code %0d", code));

    // centre: the last two windows' mean of the code, rounded
    gain_step = 4'd0;
    set_code(7'd60, 8'd0);
    @(negedge clk) win_run = 1'b1;     // the windows start (their sums clear while win_run is low)
    window_then(7'd62, 8'd0);          // window 1: 60.0
    window_then(7'd62, 8'd0);          // window 2: 62.0
    pass_if("the windows leave the code alone without centre", code === {7'd62, 8'd0},
            $sformatf("code %0d", code));
    centre_now();
    pass_if("centre: 60 and 62 give 61", code === {7'd61, 8'd0}, $sformatf("code %0d/256", code));
    @(negedge clk) win_run = 1'b0;
    set_code(7'd60, 8'd0);
    @(negedge clk) win_run = 1'b1;
    window_then(7'd62, 8'd0);          // 60.0
    window_then(7'd64, 8'd0);          // 62.0
    window_then(7'd64, 8'd0);          // 64.0: the last two are 62 and 64
    centre_now();
    pass_if("centre: the last two windows, 62 and 64 give 63", code === {7'd63, 8'd0},
            $sformatf("code %0d/256", code));
    @(negedge clk) win_run = 1'b0;
    set_code(7'd60, 8'd1);
    @(negedge clk) win_run = 1'b1;
    window_then(7'd60, 8'd2);          // 60 + 1/256
    window_then(7'd60, 8'd2);          // 60 + 2/256
    centre_now();
    pass_if("centre: 60 + 1/256 and 60 + 2/256 give 60 + 2/256 (rounded)", code === {7'd60, 8'd2},
            $sformatf("code %0d/256", code));
    @(negedge clk) win_run = 1'b0;

    pass_if("no X or Z on dac or at_end after reset", unknowns == 0, $sformatf("%0d clocks", unknowns));
    $display("tb_drift_end: %0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "tb_drift_end failed");
    $finish;
  end

  initial begin
    #100_000_000;
    $fatal(1, "tb_drift_end timed out");
  end
endmodule
