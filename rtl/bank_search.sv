// bank_search: binary search (successive approximation) over the six bank bits with the counter
// frequency detector, injection off and the DAC at mid-code (the sequencer holds both).
//
// Bank code: 1 adds capacitance, so a higher code is a lower frequency. The target is div at f_ref:
// a count of W = 2^win over a window of W reference cycles. For bit b (5 down to 0) the trial code
// is the code so far with bit b set; a count above W (the tank still fast) keeps the bit. The search
// ends on the largest code whose frequency is at or above the target (the DAC then lowers it).
//
// Windows: each bit has its own window (32, 32, 64, 64, 128, 128 cycles for bits 5 down to 0),
// widening as the search narrows. The count is the number of div edges in the window within one,
// and a synchroniser that resolves late can cost one more, so a decision is sure only when the
// count differs from W by at least MARGIN = 2. For bits 5 to 2 an unsure count is counted again over
// the longest window, 2^WMAX = 256 cycles; if that count is still within one of 256 the trial lies
// within about 0.8 % of the target, which the DAC reaches (the varactor spans about 3.8 bank steps):
// the search stops there with the trial as its code. Bits 1 and 0 (steps of two and one bank codes,
// 1.3 and 0.65 % of f) are decided on their 128-cycle count alone, by its sign, a count equal to W
// keeping the bit (the slower code): an unsure decision there leaves the code at most about one step
// off (0.8 % of f), which the pull-in and the tracking then cover with the DAC.
//
// Failure (the target outside the bank's range at the DAC's mid-code): the search ends at code 63
// with the tank still fast (fail_low: target below the range), or at code 0 and a final count at
// code 0 says the tank is slow (fail_high: target above the range), or div does not run
// (fail_dead). The sequencer then parks the codes.
`timescale 1ps / 1ps

module bank_search (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,      // one-cycle pulse
    input  logic        fc_done,
    input  logic        fc_alive,
    input  logic [12:0] fc_count,
    output logic        fc_start,
    output logic [3:0]  fc_win,
    output logic [5:0]  bank,       // the code to apply now (the trial while counting)
    output logic        done,       // one-cycle pulse
    output logic        fail,       // with done: calibration failed
    output logic        fail_low,   // sticky flags of the last search
    output logic        fail_high,
    output logic        fail_dead
);
  localparam logic [3:0] WMAX   = 4'd8;
  localparam int         MARGIN = 2;

  typedef enum logic [1:0] {IDLE, MEAS, VERIFY} st_t;
  st_t        st;
  logic [5:0] code, trial;
  logic [2:0] bitn;
  logic [3:0] win;

  function automatic logic [3:0] wbase(input logic [2:0] b);
    case (b)
      3'd5, 3'd4: wbase = 4'd5;
      3'd3, 3'd2: wbase = 4'd6;
      default:    wbase = 4'd7;
    endcase
  endfunction

  logic signed [14:0] diff;
  logic               sure_fast, sure_slow, fast;
  logic [5:0]         newcode;
  logic [5:0]         nextbit;
  assign diff      = $signed({2'b00, fc_count}) - $signed(15'(16'd1 << win));
  assign sure_fast = diff >= 15'(MARGIN);
  assign sure_slow = diff <= -15'(MARGIN);
  assign fast      = sure_fast || (!sure_slow && diff >= 15'sd0);
  assign newcode   = fast ? trial : code;
  assign nextbit   = 6'd1 << (bitn - 3'd1);
  assign bank      = (st == IDLE) ? code : trial;
  assign fc_win    = win;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      st        <= IDLE;
      code      <= 6'd0;
      trial     <= 6'd0;
      bitn      <= 3'd5;
      win       <= 4'd5;
      fc_start  <= 1'b0;
      done      <= 1'b0;
      fail      <= 1'b0;
      fail_low  <= 1'b0;
      fail_high <= 1'b0;
      fail_dead <= 1'b0;
    end else begin
      fc_start <= 1'b0;
      done     <= 1'b0;
      case (st)
        IDLE: if (start) begin
          code      <= 6'd0;
          trial     <= 6'd32;
          bitn      <= 3'd5;
          win       <= wbase(3'd5);
          fc_start  <= 1'b1;
          fail      <= 1'b0;
          fail_low  <= 1'b0;
          fail_high <= 1'b0;
          fail_dead <= 1'b0;
          st        <= MEAS;
        end
        MEAS: if (fc_done) begin
          if (!fc_alive) begin
            fail_dead <= 1'b1;
            fail      <= 1'b1;
            done      <= 1'b1;
            st        <= IDLE;
          end else if (!sure_fast && !sure_slow && win < WMAX && bitn >= 3'd2) begin
            win      <= WMAX;         // cannot tell yet: count again over the longest window
            fc_start <= 1'b1;
          end else if (!sure_fast && !sure_slow && bitn >= 3'd2) begin
            code <= trial;            // within 2/2^WMAX of the target: near enough, stop here
            done <= 1'b1;
            st   <= IDLE;
          end else if (bitn != 3'd0) begin
            code     <= newcode;
            trial    <= newcode | nextbit;
            bitn     <= bitn - 3'd1;
            win      <= wbase(bitn - 3'd1);
            fc_start <= 1'b1;
          end else if (newcode == 6'd63 && fast) begin
            code     <= newcode;
            fail_low <= 1'b1;
            fail     <= 1'b1;
            done     <= 1'b1;
            st       <= IDLE;
          end else if (newcode == 6'd0) begin
            code     <= 6'd0;
            trial    <= 6'd0;
            win      <= WMAX;
            fc_start <= 1'b1;
            st       <= VERIFY;
          end else begin
            code <= newcode;
            done <= 1'b1;
            st   <= IDLE;
          end
        end
        default: if (fc_done) begin  // VERIFY: code 0 must not be slow
          if (!fc_alive || diff < 0) begin
            fail_high <= fc_alive;
            fail_dead <= !fc_alive;
            fail      <= 1'b1;
          end
          done <= 1'b1;
          st   <= IDLE;
        end
      endcase
    end
  end
endmodule
