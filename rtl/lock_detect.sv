// lock_detect: lock from the detector's statistics and the frequency detector; loss of lock.
//
// While en (the sequencer's slow tracking and locked states), windows of WIN reference cycles
// count the decisions bb = 1. A window passes when that count lies within WIN/8 .. 7 WIN/8 (the
// tracker dithers about the detector's zero) and no run of RUN_MAX equal decisions was seen in it;
// lock_ok rises at the end of the second window in a row that passes if the frequency detector's last
// count (injection on, so div at f_ref: 2^fc_win within one) was within one of its window.
// lost (a level, while en): a run of RUN_MAX equal decisions (the phase runs one way: a slow slip or
// a drift the tracker cannot follow), the tracker's integrator at an end (code 0, or 127 and its
// whole fraction: not the dithered DAC code, whose carry touches 127 from 126 on), or a frequency count off by two
// or more (a fast slip). Every count it reads is its own: onilck_ctrl drops (freq_count's abort) a
// count under way whenever en changes, so no count that began before en rose (e.g. across a
// reference loss, when div went on counting with clk stopped) ends in a done while en is high; the
// first enabled cycle reads no done either (en_q), the cycle where the monitor's first count starts.
`timescale 1ps / 1ps

module lock_detect #(
    parameter int WIN     = 64,
    parameter int RUN_MAX = 4095
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        en,
    input  logic        bb,
    input  logic        rail,     // the tracker's integrator at an end (drift_track's at_end)
    input  logic        fc_done,
    input  logic [12:0] fc_count,
    input  logic [3:0]  fc_win,
    output logic        lock_ok,
    output logic        lost,
    output logic        win_end   // the last cycle of a window (drift_track's window mean)
);
  logic [7:0]  n;        // cycles in the window
  logic [7:0]  ones;
  logic [11:0] run;
  logic        last_bb;
  logic        long_run, run_in_win;
  logic        freq_ok, freq_bad;
  logic [1:0]  passes;
  logic        en_q;
  logic signed [14:0] diff;

  assign diff     = $signed({2'b00, fc_count}) - $signed(15'(16'd1 << fc_win));
  assign long_run = run >= 12'(RUN_MAX);
  assign lost     = en && (long_run || rail || freq_bad);
  assign win_end  = en && (n == 8'(WIN - 1));

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      n          <= '0;
      ones       <= '0;
      run        <= '0;
      last_bb    <= 1'b0;
      run_in_win <= 1'b0;
      freq_ok    <= 1'b0;
      freq_bad   <= 1'b0;
      passes     <= '0;
      lock_ok    <= 1'b0;
      en_q       <= 1'b0;
    end else if (!en) begin
      en_q       <= 1'b0;
      n          <= '0;
      ones       <= '0;
      run        <= '0;
      run_in_win <= 1'b0;
      freq_ok    <= 1'b0;
      freq_bad   <= 1'b0;
      passes     <= '0;
      lock_ok    <= 1'b0;
    end else begin
      last_bb <= bb;
      en_q    <= 1'b1;
      run     <= (bb == last_bb) ? ((run == '1) ? run : run + 12'd1) : 12'd0;
      if (long_run) run_in_win <= 1'b1;
      freq_bad <= 1'b0;
      if (fc_done && en_q) begin
        freq_ok  <= (diff <= 15'sd1) && (diff >= -15'sd1);
        freq_bad <= (diff >= 15'sd2) || (diff <= -15'sd2);
      end
      if (n == 8'(WIN - 1)) begin
        n          <= '0;
        ones       <= '0;
        run_in_win <= 1'b0;
        if (!run_in_win && (ones + 8'(bb)) >= 8'(WIN / 8) &&
            (ones + 8'(bb)) <= 8'(7 * WIN / 8)) begin
          if (passes != 2'd2) passes <= passes + 2'd1;
          lock_ok <= (passes >= 2'd1) && freq_ok;
        end else begin
          passes  <= '0;
          lock_ok <= 1'b0;
        end
      end else begin
        n    <= n + 8'd1;
        ones <= ones + 8'(bb);
      end
    end
  end
endmodule
