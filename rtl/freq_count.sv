// freq_count: the counter frequency detector. Counts rising edges of div (the divided tank clock,
// asynchronous to clk) during a window of 2^win_log2 reference cycles.
//
// CDC: the window (gate) is a register in the clk domain, high for exactly 2^win_log2 clk cycles.
// It is synchronised into the div domain by two flops (g2); the counter (div domain) restarts at 1
// on the first div edge that sees g2 high and counts every div edge while g2 is high, so the count
// is the number of div edges in the window, within one (the synchroniser's delay is the same at
// both ends). g2 goes back to the clk domain through two flops (ack): the count is taken only once
// ack has fallen, when the counter has stopped for at least two div cycles, so the multi-bit value
// is stable when it crosses. When div does not run (ack never rises in the window), or ack does
// not fall within 31 cycles, the result is flagged dead (alive = 0, count = 0).
// In lock div runs at f_ref: the count is 2^win_log2 within one.
`timescale 1ps / 1ps

module freq_count (
    input  logic        clk,        // reference, 125 MHz
    input  logic        rst_n,      // asynchronous reset, clk domain
    input  logic        div,        // divided tank clock
    input  logic        div_rst_n,  // reset synchronised to div
    input  logic        start,      // one-cycle pulse: begin a window (ignored while busy)
    input  logic        abort,      // drop the count under way: no done for it (busy until drained)
    input  logic [3:0]  win_log2,   // window 2^win_log2 reference cycles, 4..12
    output logic        busy,
    output logic        done,       // one-cycle pulse: count and alive valid from here on
    output logic        alive,
    output logic [12:0] count,
    output logic [3:0]  win_q       // the window of the last count
);
  // clk domain
  typedef enum logic [1:0] {IDLE, GATE, DRAIN} st_t;
  st_t         st;
  logic        gate;
  logic [12:0] left;
  logic [4:0]  tmo;
  logic        seen;
  logic        ack;
  logic        quiet;     // the count under way was dropped: its end gives no done
  // div domain
  logic        g1, g2, g3;
  logic [12:0] cnt_d;

  always_ff @(posedge div or negedge div_rst_n) begin
    if (!div_rst_n) begin
      g1    <= 1'b0;
      g2    <= 1'b0;
      g3    <= 1'b0;
      cnt_d <= '0;
    end else begin
      g1 <= gate;
      g2 <= g1;
      g3 <= g2;
      if (g2 && !g3) cnt_d <= 13'd1;
      else if (g2 && cnt_d != '1) cnt_d <= cnt_d + 13'd1;
    end
  end

  sync2 u_ack (.clk(clk), .rst_n(rst_n), .d(g2), .q(ack));

  assign busy = (st != IDLE);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      st    <= IDLE;
      gate  <= 1'b0;
      left  <= '0;
      tmo   <= '0;
      seen  <= 1'b0;
      done  <= 1'b0;
      alive <= 1'b0;
      count <= '0;
      win_q <= '0;
      quiet <= 1'b0;
    end else begin
      done <= 1'b0;
      if (abort && st != IDLE) quiet <= 1'b1;
      case (st)
        IDLE: if (start) begin
          gate <= 1'b1;
          left <= (13'd1 << win_log2) - 13'd1;
          seen  <= 1'b0;
          win_q <= win_log2;
          st    <= GATE;
        end
        GATE: begin
          if (ack) seen <= 1'b1;
          if (left == '0 || abort) begin
            gate <= 1'b0;
            tmo  <= '0;
            st   <= DRAIN;
          end else left <= left - 13'd1;
        end
        default: begin  // DRAIN
          tmo <= tmo + 5'd1;
          if (!ack || tmo == 5'd31) begin
            // a dropped count ends quietly (count and alive keep the last ones), once the div side
            // has stopped, so that the next window's gate is seen rising there
            done  <= !(quiet || abort);
            if (!(quiet || abort)) begin
              alive <= seen && !ack;
              count <= (seen && !ack) ? cnt_d : '0;
            end
            quiet <= 1'b0;
            st    <= IDLE;
          end else seen <= 1'b1;
        end
      endcase
    end
  end
endmodule
