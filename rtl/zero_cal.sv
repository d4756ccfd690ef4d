// zero_cal: detector-zero calibration, two loops that run together while the sequencer is in ZCAL.
// The detector's two inputs share their path, so the calibration reads the detector itself.
//
// Every PERIOD cycles NSKIP pulses are dropped (skip). During the skip the free tank gains NSKIP*d on
// the reference, d being the drift of one cycle (d > 0: the free-running frequency above 16 f_ref).
//
// The DAC loop (skip evidence only; the bang-bang tracker does not move the DAC in ZCAL): bb_before,
// the decision for the phase before the last pulse before the skip, against bb_after, the decision
// for the phase before the first pulse after it (which has gained NSKIP*d). A flip 0 -> 1 says that
// the free tank gained advance during the skip (d > 0): the DAC's fractional code steps DOWN; 1 -> 0
// (d < 0): UP; no flip: no move. Noise on the detector flips both ways with equal odds; a real d
// flips only its own way. The step starts at 2^step_first fractional LSBs and halves at each reversal
// of the DAC loop's direction down to 2^step_final; reversals at the final step are counted.
//
// The zero loop (the ordinary decisions, outside the skip and its recovery: the decisions read at
// p >= HOLDN and at p = 0, 1): bb = 1 (div's advance above the zero z) means z must rise, and a higher
// trim code makes refd later, which lowers z, so bb = 1 counts towards a trim code DOWN. Net decisions
// are accumulated; at the end of a period (so that the two decisions around a skip meet one zero) KZ
// or more net decisions move ztrim one code (the accumulator clears). z follows the phase
// the pulses meet, so that the DAC loop's threshold lies in the skip's excursion; together they settle
// with d = 0 (the pulses at the zero-pull point) and z there within a trim step.
//
// Stop: when ztrim has gone back and forth between two codes DITHERS times in a row and the DAC loop
// has either reversed REVS times at its final step or made no move for QUIET periods with the wide
// skip (a zero that sits within a trim step of the phase, with the skip's excursion too small to
// reach across to a code on either side: the DAC loop's dead zone). The wide skip, NSKIP_F pulses,
// is taken at the final step, or as soon as QUIET periods at a coarser step brought no flip while
// ztrim went back and forth (then |d| is below about a trim step over NSKIP, so NSKIP_F*d stays a
// few trim steps): the excursion NSKIP_F*d narrows the dead zone to |d| below a trim step over
// NSKIP_F. The step then drops to at most 2^(step_final+3) (1/2 LSB with the reset gear 0x74), the
// size of the d that the narrow skip could not see. Halving a coarse step without evidence, as the
// first cut did (QUIET periods a halving), gave no flip either (the evidence depends on the
// excursion, not on the step) and cost about 24 periods in the dead zone. NSKIP_F = 8 (6 in the first
// cut): the dead zone, about s / (NSKIP_F beta) of the phase, is then 1.7 ps at the slow corner's
// trim step (5.0 ps) and beta (0.38), and the pulses of p = 9 .. 12 recover the excursion before the
// ordinary decisions (to 15 % at beta 0.38); with 6 the dead zone (2.2 ps) let the freeze land a code
// 5.9 ps from the zero-pull point at slow (model bench's measured parameters, 2 seeds of 8). Freeze rule: the code of the two that held longer over that
// back-and-forth (a signed count of the cycles at the higher and at the lower code). The zero loop leaves
// a code sooner the farther it lies from the phase (its net decisions come at the full rate), so the code
// that held longer is the nearer one when the detector's noise reaches either; when it reaches neither
// they held equally long and either lies within a step. At the end the pulses meet the zero-pull point
// within the DAC loop's dead zone, so the nearer code is the one nearer the zero-pull point.
// A trim rail (a move asked beyond 0 or 31) stops the calibration there (at_rail); MAXPER periods
// without the stop condition stop it too (timeout), with the freeze rule applied.
//
// Timing, with p the cycle counter of a period: skip is high while p < NSKIP, and the sequencer's
// inj_en register takes ~skip at the same edges, so the pulses of the edges p = 1 .. NSKIP are dropped.
// The decision for the phase before pulse k is read at edge k + 1: bb_before (pulse p = 0) at p = 1,
// bb_after (pulse p = NSKIP + 1) at p = NSKIP + 2, the DAC step at the edge after that (dac_move).
`timescale 1ps / 1ps

module zero_cal #(
    parameter int PERIOD  = 16,
    parameter int NSKIP   = 2,
    parameter int NSKIP_F = 8,
    parameter int HOLDN   = 13,
    parameter int KZ      = 3,
    parameter int REVS    = 3,
    parameter int DITHERS = 6,
    parameter int QUIET   = 4,
    parameter int MAXPER  = 80
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,       // one-cycle pulse: begin (ztrim as it is)
    input  logic       en,          // 0 aborts (ztrim kept)
    input  logic       load,        // load ztrim from load_val (and stop)
    input  logic [4:0] load_val,
    input  logic       bb,
    input  logic [3:0] step_first,  // DAC loop: first step, 2^step_first fractional LSBs
    input  logic [3:0] step_final,  // and the final one
    output logic [4:0] ztrim,
    output logic       skip,        // drop the next pulse (combinational, for inj_en's register)
    output logic       dac_move,    // one-cycle pulse: step the DAC code by 2^dac_step
    output logic       dac_up,      // its direction
    output logic [3:0] dac_step,
    output logic       done,        // one-cycle pulse
    output logic       at_rail,     // the last calibration stopped at a rail
    output logic       timeout      // the last calibration stopped at MAXPER periods
);
  logic       run;
  logic [4:0] p;
  logic [6:0] nper;
  logic       bb_before;
  logic       have_dir, last_up;
  logic [2:0] revs;
  logic signed [4:0] zacc, zacc_next;
  logic       have_z, last_zup;
  logic [3:0] dith;
  logic [3:0] quiet;      // periods without a DAC move while ztrim goes back and forth
  logic signed [9:0] dwell;
  logic signed [5:0] net;    // DAC moves down minus up over the back-and-forth
  logic [4:0] nskip;
  logic       wide;       // the wide skip (NSKIP_F) taken after QUIET periods without evidence
  logic [3:0] step_quiet;
  logic       ordinary, zmove, zup, stop, over;

  assign nskip      = (dac_step == step_final || wide) ? 5'(NSKIP_F) : 5'(NSKIP);
  assign step_quiet = (step_final > 4'd12) ? 4'd15 : step_final + 4'd3;
  assign skip      = run && (p < nskip);
  assign ordinary  = run && ((p >= 5'(HOLDN)) || (p < 5'd2));
  assign zacc_next = zacc + (bb ? 5'sd1 : -5'sd1);
  // the zero moves only at the end of a period, so that bb_before and bb_after meet one zero
  assign zmove     = ordinary && (p == 5'(PERIOD - 1)) &&
                     ((zacc_next >= 5'(KZ)) || (zacc_next <= -5'(KZ)));
  assign zup       = zacc_next < 0;   // decisions bb = 0: z above the phase: lower z (trim up)
  assign over      = zmove && (zup ? (ztrim == 5'd31) : (ztrim == 5'd0));
  assign stop      = (dith >= 4'(DITHERS)) &&
                     ((revs >= 3'(REVS)) || (quiet >= 4'(QUIET) && nskip == 5'(NSKIP_F)));

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      run       <= 1'b0;
      ztrim     <= 5'd16;
      p         <= '0;
      nper      <= '0;
      bb_before <= 1'b0;
      have_dir  <= 1'b0;
      last_up   <= 1'b0;
      revs      <= '0;
      zacc      <= '0;
      have_z    <= 1'b0;
      last_zup  <= 1'b0;
      dith      <= '0;
      quiet     <= '0;
      dwell     <= '0;
      net       <= '0;
      dac_move  <= 1'b0;
      dac_up    <= 1'b0;
      dac_step  <= '0;
      wide      <= 1'b0;
      done      <= 1'b0;
      at_rail   <= 1'b0;
      timeout   <= 1'b0;
    end else begin
      done     <= 1'b0;
      dac_move <= 1'b0;
      if (load) begin
        ztrim <= load_val;
        run   <= 1'b0;
      end else if (!en) begin
        run <= 1'b0;
      end else if (!run) begin
        if (start) begin
          run      <= 1'b1;
          p        <= '0;
          nper     <= '0;
          have_dir <= 1'b0;
          revs     <= '0;
          zacc     <= '0;
          have_z   <= 1'b0;
          dith     <= '0;
          quiet    <= '0;
          dwell    <= '0;
          net      <= '0;
          dac_step <= step_first;
          wide     <= 1'b0;
          at_rail  <= 1'b0;
          timeout  <= 1'b0;
        end
      end else begin
        p <= (p == 5'(PERIOD - 1)) ? 5'd0 : p + 5'd1;
        // ---- the DAC loop
        if (p == 5'd1) bb_before <= bb;
        if (p == nskip + 5'd2 && bb != bb_before) begin
          if (bb && net != 6'sd31) net <= net + 6'sd1;
          else if (!bb && net != -6'sd31) net <= net - 6'sd1;
          dac_move <= 1'b1;
          dac_up   <= !bb;              // 1 -> 0: d < 0: the code up
          have_dir <= 1'b1;
          last_up  <= !bb;
          if (have_dir && (!bb != last_up)) begin
            if (dac_step > step_final) dac_step <= dac_step - 4'd1;
            else if (revs != '1) revs <= revs + 3'd1;
          end
        end
        // ---- the zero loop
        if (have_z && dith != 4'd0) begin
          if (last_zup && dwell != 10'sd511) dwell <= dwell + 10'sd1;
          else if (!last_zup && dwell != -10'sd511) dwell <= dwell - 10'sd1;
        end
        if (ordinary) zacc <= zmove ? 5'sd0 : zacc_next;
        if (zmove && !over) begin
          ztrim    <= zup ? ztrim + 5'd1 : ztrim - 5'd1;
          have_z   <= 1'b1;
          last_zup <= zup;
          if (have_z && zup != last_zup) begin
            if (dith != '1) dith <= dith + 4'd1;
          end else begin
            dith  <= '0;
            dwell <= '0;
            net   <= '0;
          end
        end
        // ---- the stop
        if (p == 5'(PERIOD - 1) && nper != '1) nper <= nper + 7'd1;
        if (dac_move || dith < 4'd2) quiet <= '0;
        else if (quiet >= 4'(QUIET) && nskip != 5'(NSKIP_F)) begin
          quiet <= '0;                  // no evidence with the narrow skip: the wide one
          wide  <= 1'b1;
          if (dac_step > step_quiet) dac_step <= step_quiet;
        end else if (p == 5'(PERIOD - 1) && quiet != '1) quiet <= quiet + 4'd1;
        if (over) begin
          run     <= 1'b0;
          done    <= 1'b1;
          at_rail <= 1'b1;
        end else if (stop || (p == 5'(PERIOD - 1) && nper == 7'(MAXPER - 1))) begin
          run     <= 1'b0;
          done    <= 1'b1;
          timeout <= !stop;
          // freeze at the code that held longer: the present one is the higher when the last move
          // was up; the other one is a code away
          if (have_z && dith != 4'd0) begin
            if ((net > 0 || (net == 0 && dwell > 0)) && !last_zup) ztrim <= ztrim + 5'd1;
            else if ((net < 0 || (net == 0 && dwell < 0)) && last_zup) ztrim <= ztrim - 5'd1;
          end
        end
      end
    end
  end
endmodule
