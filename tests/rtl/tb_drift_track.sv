// Unit test of rtl/drift_track.sv in Icarus: K early decisions step the code down, K late ones up,
// the code saturates at 0 and 127, hold freezes it, reset loads dac_init, and no output bit is X or
// Z at any clock after reset. Prints one line per failed check and a closing
// "tb_drift_track: N passed, N failed" line; finishes with a non-zero status on any failure.

`timescale 1ps / 1ps

module tb_drift_track;
  localparam int K = 4;
  localparam time HALF = 4000;  // 125 MHz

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

  drift_track #(.K(K)) dut (.clk(clk), .rst_n(rst_n), .bb(bb), .hold(hold), .dac_init(dac_init),
                            .dac(dac));

  always #HALF clk = ~clk;

  // No X or Z on the output at any clock edge after reset.
  always @(posedge clk) if (after_reset && $isunknown(dac)) unknowns++;

  task automatic check(input string what, input logic [6:0] want);
    if (dac === want) passed++;
    else begin
      failed++;
      $display("FAIL %s: dac = %0d, expected %0d", what, dac, want);
    end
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
    @(posedge clk);  // loads dac_init into the register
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

    // K-1 early decisions do not move the code; the K-th lowers it by one.
    decide(1'b1, K - 1);
    check("K-1 early decisions", 7'd64);
    decide(1'b1, 1);
    check("K early decisions lower the code", 7'd63);
    // The accumulator cleared: K late ones raise it back, K more raise it again.
    decide(1'b0, K);
    check("K late decisions raise the code", 7'd64);
    decide(1'b0, K);
    check("2K late decisions", 7'd65);
    // Alternating decisions cancel.
    repeat (4 * K) begin decide(1'b1, 1); decide(1'b0, 1); end
    check("alternating decisions hold the code", 7'd65);

    // Hold freezes the code against any number of decisions.
    @(negedge clk) hold = 1'b1;
    decide(1'b1, 5 * K);
    check("hold against early decisions", 7'd65);
    decide(1'b0, 5 * K);
    check("hold against late decisions", 7'd65);
    @(negedge clk) hold = 1'b0;

    // Saturation at 0.
    do_reset(7'd1);
    decide(1'b1, K);
    check("step to 0", 7'd0);
    decide(1'b1, 3 * K);
    check("saturates at 0", 7'd0);
    decide(1'b0, K);
    check("leaves 0 upwards", 7'd1);

    // Saturation at 127.
    do_reset(7'd126);
    decide(1'b0, K);
    check("step to 127", 7'd127);
    decide(1'b0, 3 * K);
    check("saturates at 127", 7'd127);
    decide(1'b1, K);
    check("leaves 127 downwards", 7'd126);

    // A second reset value.
    do_reset(7'd37);
    check("reset loads a second dac_init", 7'd37);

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
    #10_000_000;
    $fatal(1, "tb_drift_track timed out");
  end
endmodule
