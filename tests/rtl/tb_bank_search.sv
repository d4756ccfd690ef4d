// Unit test of rtl/bank_search.sv with rtl/freq_count.sv in Icarus: the search's landing against
// its rule at many phases of div against the count windows.
//
// The tank is a stated law: the ratio of div's frequency to the reference (the target) at bank code
// b is R0 / (1 + STEP)^b (a higher code is slower), with STEP = 0.56 % (typical's step near the
// target). A law is placed by the rule's code C (the largest code at or above the target) and its
// offset U: R0 = (1 + U) (1 + STEP)^C. div is a free-running clock at that ratio whose edges are
// computed in absolute time (no rounding builds up), started at a given phase against the reference;
// a bank change moves its frequency from the next half period on.
// Each law runs at NPH start phases spread over one reference cycle. Checks:
//   - the landing: C, or C - 1 only where the count cannot tell (C's count over 256 cycles can equal
//     256: R(C) < 1 + 1/256); never C + 1 or above (a code slower than the target) or below C - 1;
//   - the tie laws: C + 1 a fraction of a count below a 128-cycle window and of a 256-cycle one (the
//     first cut kept a bit on a count equal to its 128-cycle window and ended on C + 1 there);
//   - no fail flag where the target lies in the range; fail_high with the whole range slow at code 0,
//     fail_low with code 63 still fast, fail_dead with div stopped;
//   - the search's length from start to done: at most MAXCYC cycles.
// Parameter SIGN (1) may be set to 0 to check nothing but the landing of an inverted decision: the
// Python test applies tests/faults/logic_bank_sign.patch and requires a failure instead.
// Prints one line per failed check, the longest search, and a closing
// "tb_bank_search: N passed, N failed" line; finishes with a non-zero status on any failure.

`timescale 1ps / 1fs

module tb_bank_search;
  parameter int  NPH    = 16;       // start phases a law
  parameter int  MAXCYC = 1300;     // longest search allowed, cycles of the reference
  localparam real TREF  = 8000.0;   // ps, 125 MHz
  localparam real STEP  = 0.0056;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic div = 1'b0;
  logic div_rst_n = 1'b0;
  logic start = 1'b0;

  logic        fc_start, fc_busy, fc_done, fc_alive;
  logic [3:0]  fc_win, fc_win_q;
  logic [12:0] fc_count;
  logic [5:0]  bank;
  logic        done, fail, fail_low, fail_high, fail_dead;

  freq_count u_fc (
      .clk(clk), .rst_n(rst_n), .div(div), .div_rst_n(div_rst_n), .start(fc_start), .abort(1'b0),
      .win_log2(fc_win), .busy(fc_busy), .done(fc_done), .alive(fc_alive), .count(fc_count),
      .win_q(fc_win_q));
  bank_search u_bs (
      .clk(clk), .rst_n(rst_n), .start(start), .abort(1'b0), .fc_busy(fc_busy), .fc_done(fc_done), .fc_alive(fc_alive),
      .fc_count(fc_count), .fc_start(fc_start), .fc_win(fc_win), .bank(bank), .done(done),
      .fail(fail), .fail_low(fail_low), .fail_high(fail_high), .fail_dead(fail_dead));

  always #(TREF / 2.0) clk = ~clk;

  int passed = 0;
  int failed = 0;
  int longest = 0;

  task automatic pass_if(input string what, input bit ok, input string got);
    if (ok) passed++;
    else begin
      failed++;
      $display("FAIL %s: %s", what, got);
    end
  endtask

  // ---- the tank: div's ratio to the reference at bank code b
  real r0 = 1.0;
  bit  div_on = 1'b0;
  real t_next;
  real t_start;

  function automatic real ratio(input int b);
    ratio = r0 / $pow(1.0 + STEP, b);
  endfunction

  always begin
    if (!div_on) begin
      div = 1'b0;
      wait (div_on);
      t_next = t_start;
      #(t_next - $realtime);
    end
    div = ~div;
    t_next = t_next + TREF / ratio(bank) / 2.0;
    #(t_next - $realtime);
  end

  // ---- one search at a start phase (ps after a reference edge); returns its length in cycles
  task automatic search(input real phase_ps, output int cycles);
    div_on = 1'b0;
    repeat (4) @(posedge clk);
    t_start = $realtime + phase_ps;
    div_on = 1'b1;
    repeat (8) @(posedge clk);
    #1 start = 1'b1;
    @(posedge clk);
    #1 start = 1'b0;
    cycles = 1;
    wait_done(cycles);
  endtask

  task automatic wait_done(inout int cycles);
    do begin
      @(posedge clk);
      #1 cycles++;
    end while (!done && cycles < 4 * MAXCYC);
  endtask

  // ---- a law placed by the rule's code and its offset, at NPH phases
  task automatic law(input string name, input int c, input real u, input bit tie_low);
    int cyc;
    int hits_c, hits_below;
    real lim;
    r0 = (1.0 + u) * $pow(1.0 + STEP, c);
    hits_c = 0;
    hits_below = 0;
    for (int k = 0; k < NPH; k++) begin
      search(TREF * k / NPH + 137.0, cyc);
      if (cyc > longest) longest = cyc;
      pass_if($sformatf("%s phase %0d: done within %0d cycles", name, k, MAXCYC), done && cyc <= MAXCYC,
              $sformatf("%0d cycles", cyc));
      pass_if($sformatf("%s phase %0d: no fail flag", name, k), !fail && !fail_low && !fail_high && !fail_dead,
              $sformatf("fail %b low %b high %b dead %b", fail, fail_low, fail_high, fail_dead));
      if (bank == 6'(c)) hits_c++;
      else if (c > 0 && bank == 6'(c - 1) && ratio(c) * 256.0 < 257.0) hits_below++;
      else pass_if($sformatf("%s phase %0d: the landing", name, k), 1'b0,
                   $sformatf("bank %0d, the rule's code %0d (R = %.5f, R(+1) = %.5f)", bank, c,
                             ratio(c), ratio(c + 1)));
    end
    lim = ratio(c) * 256.0;
    pass_if($sformatf("%s: every phase lands on the rule or, within a count of 256, one below", name),
            hits_c + hits_below == NPH, $sformatf("%0d on the rule, %0d below", hits_c, hits_below));
    if (lim >= 257.0)
      pass_if($sformatf("%s: R(C) 256 = %.2f, beyond a count: every phase on the rule", name, lim),
              hits_c == NPH, $sformatf("%0d of %0d", hits_c, NPH));
    if (tie_low)
      pass_if($sformatf("%s: C + 1 within a count below the window never taken", name),
              hits_c == NPH, $sformatf("%0d of %0d on the rule", hits_c, NPH));
    $display("law %s: C %0d, R(C) %.5f, R(C+1) %.5f: %0d on the rule, %0d one below", name, c,
             ratio(c), ratio(c + 1), hits_c, hits_below);
  endtask

  task automatic fail_case(input string name, input real r, input bit dead, input int want_bank,
                           input bit want_low, input bit want_high, input bit want_dead);
    int cyc;
    r0 = r;
    if (dead) begin
      div_on = 1'b0;
      repeat (8) @(posedge clk);
      #1 start = 1'b1;
      @(posedge clk);
      #1 start = 1'b0;
      cyc = 1;
      wait_done(cyc);
    end else search(1234.0, cyc);
    pass_if($sformatf("%s: done", name), done, $sformatf("%0d cycles", cyc));
    pass_if($sformatf("%s: fail flags", name),
            fail && fail_low == want_low && fail_high == want_high && fail_dead == want_dead,
            $sformatf("fail %b low %b high %b dead %b", fail, fail_low, fail_high, fail_dead));
    if (!dead)
      pass_if($sformatf("%s: bank", name), bank == 6'(want_bank), $sformatf("bank %0d", bank));
  endtask

  initial begin
    repeat (3) @(posedge clk);
    #1 rst_n = 1'b1;
    div_rst_n = 1'b1;
    // the three corners' rule codes near their offsets, and the edges of the count's resolution
    law("typical", 34, 0.00085, 1'b0);
    law("slow", 29, 0.00208, 1'b0);
    law("fast", 39, 0.00179, 1'b0);
    law("just above", 34, 0.0001, 1'b0);
    law("a count above", 34, 1.2 / 256.0, 1'b0);
    law("a step above", 31, STEP - 0.0001, 1'b0);
    law("bit 5's trial", 32, 0.0002, 1'b0);
    law("bit 4's trial", 16, 0.0030, 1'b0);
    law("code 1", 1, 0.0030, 1'b0);
    law("code 62", 62, 0.0050, 1'b0);
    // C + 1 a fraction of a count below the window: the tie that kept a bit in the first cut
    law("tie below 128", 34, (1.0 - 0.15 / 128.0) * (1.0 + STEP) - 1.0, 1'b1);
    law("tie below 256", 34, (1.0 - 0.1 / 256.0) * (1.0 + STEP) - 1.0, 1'b1);
    law("tie below at bit 2", 35, (1.0 - 0.2 / 128.0) * (1.0 + STEP) - 1.0, 1'b1);
    $display("tb_bank_search: longest search %0d cycles", longest);
    // failures
    fail_case("the whole range slow", 0.98, 1'b0, 0, 1'b0, 1'b1, 1'b0);
    fail_case("code 63 still fast", 1.01 * $pow(1.0 + STEP, 63), 1'b0, 63, 1'b1, 1'b0, 1'b0);
    fail_case("div stopped", 1.0, 1'b1, 0, 1'b0, 1'b0, 1'b1);
    $display("tb_bank_search: %0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "tb_bank_search failed");
    $finish;
  end
endmodule
