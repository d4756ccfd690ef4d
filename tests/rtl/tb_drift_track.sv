// Unit test of rtl/drift_track.sv in Icarus: K net decisions step the code by one fractional LSB
// (1/2^F of a DAC LSB), 2^F*K a whole LSB; the mean of dac over 2^F clocks equals the code and dac
// only takes the code's integer part and the next value; the code saturates at 0 and at
// 127 + (2^F-1)/2^F; hold freezes the code while the sigma-delta keeps running; reset loads
// dac_init with fraction 0; no output bit is X or Z at any clock after reset. The code is read only
// through dac (its mean over 2^F clocks, taken under hold), except at the top, where dac saturates
// at 127 and the internal code is read by its hierarchical name.
// Parameters K, F and SIGN (the DUT's BB_HIGH_LOWERS_CODE) may be overridden (iverilog -P); the
// checks assume SIGN = 1 (bb = 1 lowers the code), so SIGN = 0 must fail, and F >= 3 (the step
// counts of the checks are written for at least 8 fractional steps a LSB).
// Prints one line per failed check and a closing "tb_drift_track: N passed, N failed" line;
// finishes with a non-zero status on any failure.

`timescale 1ps / 1ps

module tb_drift_track;
  parameter int K = 4;
  parameter int F = 4;
  parameter bit SIGN = 1'b1;
  localparam int N = 2 ** F;          // clocks of a sigma-delta period; fractional steps per LSB
  localparam time HALF = 4000;        // 125 MHz

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       bb = 1'b0;
  logic       hold = 1'b0;
  logic [6:0] dac_init = 7'd64;
  logic [6:0] dac;
  logic       after_reset = 1'b0;

  int passed = 0;
  int failed = 0;
  int unknowns = 0;

  drift_track #(.K(K), .BB_HIGH_LOWERS_CODE(SIGN), .F(F)) dut (
      .clk(clk), .rst_n(rst_n), .bb(bb), .hold(hold), .load(1'b0), .dac_init(dac_init),
      .frac_init('0), .nudge(1'b0), .nudge_up(1'b0),
      .gain_k(8'd0), .gain_step(4'd0), .offset(8'sd0), .win_run(1'b0), .win_end(1'b0),
      .centre(1'b0), .dac(dac), .dac_held(), .code());

  always #HALF clk = ~clk;

  // No X or Z on the output at any clock edge after reset.
  always @(posedge clk) if (after_reset && $isunknown(dac)) unknowns++;

  task automatic pass_if(input string what, input bit ok, input string got);
    if (ok) passed++;
    else begin
      failed++;
      $display("FAIL %s: %s", what, got);
    end
  endtask

  task automatic check(input string what, input logic [6:0] want);
    pass_if(what, dac === want, $sformatf("dac = %0d, expected %0d", dac, want));
  endtask

  // Mean of dac over N clocks, in 1/N LSB (the code the tracker holds), taken under hold so that
  // no decision moves the code meanwhile; checks that dac takes only floor(code) and the next value
  // (or floor(code) alone when the fraction is 0). Restores hold.
  task automatic check_mean(input string what, input int want);
    int sum, lo, hi, v;
    logic hold_was;
    hold_was = hold;
    @(negedge clk) hold = 1'b1;
    @(negedge clk);  // dac follows the code one clock late
    sum = 0; lo = 1000; hi = -1;
    repeat (N) begin
      @(negedge clk);
      v = int'(dac);
      sum += v;
      if (v < lo) lo = v;
      if (v > hi) hi = v;
    end
    @(posedge clk) #1000 hold = hold_was;  // after an edge: the next decide() sets bb first
    pass_if({what, " (mean)"}, sum == want,
            $sformatf("mean of dac over %0d clocks = %0d/%0d, expected %0d/%0d", N, sum, N, want,
                      N));
    pass_if({what, " (values)"},
            lo == want / N && hi == ((want % N == 0) ? lo : lo + 1),
            $sformatf("dac within %0d..%0d, code %0d/%0d", lo, hi, want, N));
  endtask

  // Drive bb for n clocks (changed away from the rising edge), then wait a little.
  task automatic decide(input logic value, input int n);
    repeat (n) begin
      @(negedge clk) bb = value;
      @(posedge clk);
    end
    #1000;
  endtask

  task automatic do_reset(input logic [6:0] init);
    @(negedge clk);
    dac_init = init;
    rst_n = 1'b0;
    #1000;
    check($sformatf("dac_init %0d during reset", init), init);
    @(negedge clk) rst_n = 1'b1;
    @(posedge clk);  // loads dac_init into the code
    #1000;
    check($sformatf("dac_init %0d after reset", init), init);
  endtask

  initial begin
    // Reset is low from time 0 (no falling edge of rst_n): the first clock edge in reset sets the
    // registers, after which the output is dac_init while reset is held.
    @(posedge clk) #1000;
    check("dac_init in reset after one clock", 7'd64);
    do_reset(7'd64);
    after_reset = 1'b1;
    check_mean("reset loads 64 with fraction 0", 64 * N);

    // K-1 early decisions do not move the code; the K-th lowers it by one fractional LSB.
    decide(1'b1, K - 1);
    check_mean("K-1 early decisions", 64 * N);
    decide(1'b1, 1);
    check_mean("K early decisions lower the code by 1/N", 64 * N - 1);
    // The accumulator cleared: K late ones raise it back, 3K more raise it by 3/N.
    decide(1'b0, K);
    check_mean("K late decisions raise the code by 1/N", 64 * N);
    decide(1'b0, 3 * K);
    check_mean("3 fractional steps up from 64", 64 * N + 3);
    // Half an LSB: dac alternates 64/65 every clock.
    decide(1'b0, (N / 2 - 3) * K);
    check_mean("half an LSB up", 64 * N + N / 2);
    // N*K net decisions make one whole DAC LSB: from 64 to 65, dac constant.
    decide(1'b0, (N / 2) * K);
    check_mean("N*K late decisions raise dac by one LSB", 65 * N);
    check("dac at 65 after N*K late decisions", 7'd65);
    // Alternating decisions cancel.
    repeat (4 * K) begin decide(1'b1, 1); decide(1'b0, 1); end
    check_mean("alternating decisions hold the code", 65 * N);
    decide(1'b1, N * K + 5 * K);
    check_mean("(N+5)*K early decisions", 63 * N + N - 5);

    // Hold freezes the code against any number of decisions; the sigma-delta keeps running.
    @(negedge clk) hold = 1'b1;
    decide(1'b1, 5 * K);
    check_mean("hold against early decisions", 63 * N + N - 5);
    decide(1'b0, 5 * K);
    check_mean("hold against late decisions", 63 * N + N - 5);
    @(posedge clk) #1000 hold = 1'b0;
    decide(1'b0, K);
    check_mean("moves again after hold", 63 * N + N - 4);

    // Saturation at 0.
    do_reset(7'd1);
    decide(1'b1, N * K);
    check_mean("step to 0", 0);
    check("dac at 0", 7'd0);
    decide(1'b1, 3 * K);
    check_mean("saturates at 0", 0);
    decide(1'b0, K);
    check_mean("leaves 0 upwards by 1/N", 1);

    // Saturation at 127 + (N-1)/N: dac saturates at 127, the code is read inside.
    do_reset(7'd127);
    check_mean("reset loads 127", 127 * N);
    decide(1'b0, (N - 1) * K);
    check("dac saturates at 127", 7'd127);
    pass_if("code reaches 127 + (N-1)/N", dut.code === {7'd127, {F{1'b1}}},
            $sformatf("code = %0d/%0d", dut.code, N));
    decide(1'b0, 3 * K);
    pass_if("code saturates at 127 + (N-1)/N", dut.code === {7'd127, {F{1'b1}}},
            $sformatf("code = %0d/%0d", dut.code, N));
    check_mean("dac stays 127 at the top", 127 * N);
    decide(1'b1, N * K);
    check_mean("leaves the top downwards by one LSB", 126 * N + N - 1);

    // A second reset value.
    do_reset(7'd37);
    check_mean("reset loads a second dac_init", 37 * N);

    if (unknowns == 0) passed++;
    else begin
      failed++;
      $display("FAIL %0d clocks after reset with X or Z on dac", unknowns);
    end
    $display("tb_drift_track: %0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "tb_drift_track failed");
    $finish;
  end

  // A hung test fails.
  initial begin
    #100_000_000;
    $fatal(1, "tb_drift_track timed out");
  end
endmodule
