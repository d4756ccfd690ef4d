// ref_loss: reference loss, seen from div (the oscillator's own clock, which runs on when clk stops).
//
// clk toggles a flop every cycle; div samples it through two flops. Its value changes at least
// every other div cycle while clk runs (toggle edges every 8 ns; div runs at 100 to 165 MHz over the
// bank's range, so at most one div interval in a row holds no visible change). LOSS_N div cycles in a
// row without a change raise ref_lost (a div-domain register) and flip loss_tog; the first change
// seen again clears ref_lost (locked is gated by it; injection is not). loss_tog crosses to the clk
// domain as a toggle (robust to the clk domain being stopped while it flips): the clk domain sees a
// change of it when its clock runs again, and the sequencer relocks.
`timescale 1ps / 1ps

module ref_loss #(
    parameter int LOSS_N = 4
) (
    input  logic clk,
    input  logic rst_n,
    input  logic div,
    input  logic div_rst_n,
    output logic ref_lost,   // div domain
    output logic loss_tog    // div domain: flips at each loss
);
  logic       tog;
  logic       t1, t2, t3;
  logic [2:0] since;
  logic       change;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) tog <= 1'b0;
    else tog <= ~tog;
  end

  assign change = t2 ^ t3;

  always_ff @(posedge div or negedge div_rst_n) begin
    if (!div_rst_n) begin
      t1       <= 1'b0;
      t2       <= 1'b0;
      t3       <= 1'b0;
      since    <= '0;
      ref_lost <= 1'b0;
      loss_tog <= 1'b0;
    end else begin
      t1 <= tog;
      t2 <= t1;
      t3 <= t2;
      if (change) begin
        since    <= '0;
        ref_lost <= 1'b0;
      end else begin
        if (since != 3'd7) since <= since + 3'd1;
        if (!ref_lost && since == 3'(LOSS_N - 1)) begin
          ref_lost <= 1'b1;
          loss_tog <= ~loss_tog;
        end
      end
    end
  end
endmodule
