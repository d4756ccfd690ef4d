// sync2: two-flop synchroniser of a single-bit level into the clock domain of clk, reset to RST.
`timescale 1ps / 1ps

module sync2 #(
    parameter bit RST = 1'b0
) (
    input  logic clk,
    input  logic rst_n,   // asynchronous, active low
    input  logic d,       // from another clock domain (a register there)
    output logic q
);
  logic m;
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      m <= RST;
      q <= RST;
    end else begin
      m <= d;
      q <= m;
    end
  end
endmodule
