// munco_cal: power-up calibration of the VCO's tail-current code.
//
// A 5-bit successive approximation, MSB first, finds the lowest code c* whose amplitude clears
// the comparator's threshold, then applies c* + 2 (two LSBs of margin) and raises done.
//
// Trial k (k = 0..4, bit = 16 >> k) on try = r | bit, eight clock cycles:
//   cycle 0     d = try, det_rst high (one cycle: the detector restarts from the new code)
//   cycles 1-6  the tank and the detector settle
//   cycle 7     cmp_clk high (one cycle: the comparator decides; q holds till its next clock)
//   next edge   q is read: q = 1 (amplitude clears) leaves bit out of r, q = 0 sets it in r;
//               the same edge applies the next trial's try (cycle 0 of trial k + 1)
// After trial 4, r is the highest code that does not clear, so c* = r + 1 and the edge that
// reads the last q applies d = min(r + 3, 31). done rises one edge later (review R5: the hold
// opens on the final code, not on the last trial's) and holds until rst_n falls. r = 31 means
// nothing cleared: fail rises with done and d = 31 (review R7). The search assumes a monotonic
// DAC: a higher code never gives less amplitude.
//
// Synchronisers (review R6). rst_n and en are asynchronous to clk; each passes two flops:
// rst_s1 / en_s1 are the first stage, and the second stage is the FSM's own registers, which
// sample (rst_s1 & en_s1) on the next edge. No register lies between the synchronisers and the
// start of trial 0, so with en high before rst_n rises, the rising clock edges from rst_n's
// rise to done's rise, done's included, are exactly
//   2 (synchroniser: E1 first stage, E2 second stage = trial 0 cycle 0)
//   + 40 (5 trials x 8 cycles: E42 reads the last q and applies the final code)
//   + 1 (E43: done) = 43 (specification: at most 45).
// The first stage asserts asynchronously with rst_n and releases on a clock edge. Every FSM
// register is cleared asynchronously by rst_n too, and its D input equals its cleared value
// until the first stage has released, so rst_n's release never races a state change.
// Several second-stage registers sample the same first-stage output: they agree unless the
// first stage stays metastable for a whole 200 ns period, the same failure as a plain pair.
//
// Enable (second review, case 1). With en low the tail is off and every trial would read q = 0,
// so the FSM calibrates only while en (synchronised) is high. Before done, en low holds or
// returns the FSM to the start of trial 0: r = 0, d = 0, det_en low, nothing running; en high
// again starts trial 0 on the second-stage edge (no cycle added when en is already high). Once
// done has risen, en changes nothing: code, done and fail hold until rst_n falls.
//
// det_en is high from trial 0's cycle 0 until done rises (detector and comparator on only while
// a calibration runs). Every output comes straight from a flop.
`timescale 1ns / 1ps

module munco_cal (
    input  logic       clk,      // 5 MHz
    input  logic       rst_n,    // asynchronous, active low; calibration starts on its release
    input  logic       en,       // asynchronous; the transmitter's enable (tail on)
    input  logic       q,        // comparator: 1 = amplitude clears the threshold
    output logic [4:0] d,        // tail-current code to munco_dac
    output logic       det_rst,  // detector hold reset, cycle 0 of each trial
    output logic       cmp_clk,  // comparator clock, cycle 7 of each trial
    output logic       det_en,   // detector and comparator on while calibrating
    output logic       done,     // calibration finished, d final
    output logic       fail      // nothing cleared: d = 31
);

  // ---- first synchroniser stage (asynchronous assert, clocked release) ----
  logic rst_s1, en_s1;
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      rst_s1 <= 1'b0;
      en_s1  <= 1'b0;
    end else begin
      rst_s1 <= 1'b1;
      en_s1  <= en;
    end
  end

  // go: released from reset and enabled, as the second stage sees it on the next edge
  logic go;
  assign go = rst_s1 & en_s1;

  // ---- FSM (second synchroniser stage and the SAR) ----
  logic       run;    // a trial is in progress
  logic       fin;    // final code applied; done rises on the next edge
  logic [2:0] cyc;    // cycle within the trial, 0..7
  logic [4:0] bitm;   // one-hot: the bit under trial
  logic [4:0] r;      // result so far: bits whose trial did not clear

  // the decision of the trial ending now (used only when cyc == 7)
  logic [4:0] r_new;
  logic [5:0] r_fin;  // r_new + 3, one bit wider: min(r_new + 3, 31) below
  assign r_new = q ? r : (r | bitm);
  assign r_fin = {1'b0, r_new} + 6'd3;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      run     <= 1'b0;
      fin     <= 1'b0;
      cyc     <= 3'd0;
      bitm    <= 5'b10000;
      r       <= 5'd0;
      d       <= 5'd0;
      det_rst <= 1'b0;
      cmp_clk <= 1'b0;
      det_en  <= 1'b0;
      done    <= 1'b0;
      fail    <= 1'b0;
    end else if (done) begin
      // calibrated: hold code, done and fail until rst_n falls; en is ignored
    end else if (!go) begin
      // waiting at the start of trial 0 (reset state): nothing runs, tail code 0
      run     <= 1'b0;
      fin     <= 1'b0;
      cyc     <= 3'd0;
      bitm    <= 5'b10000;
      r       <= 5'd0;
      d       <= 5'd0;
      det_rst <= 1'b0;
      cmp_clk <= 1'b0;
      det_en  <= 1'b0;
    end else if (fin) begin
      // one edge after the final code: done (and fail), detector and comparator off
      fin    <= 1'b0;
      done   <= 1'b1;
      fail   <= (r == 5'd31);
      det_en <= 1'b0;
    end else if (!run) begin
      // trial 0, cycle 0: try = 16
      run     <= 1'b1;
      cyc     <= 3'd0;
      bitm    <= 5'b10000;
      r       <= 5'd0;
      d       <= 5'b10000;
      det_rst <= 1'b1;
      det_en  <= 1'b1;
    end else begin
      cyc <= cyc + 3'd1;  // 7 wraps to 0
      case (cyc)
        3'd0: det_rst <= 1'b0;
        3'd6: cmp_clk <= 1'b1;
        3'd7: begin
          // read q; this edge also starts the next trial or applies the final code
          cmp_clk <= 1'b0;
          r       <= r_new;
          if (bitm[0]) begin
            run <= 1'b0;
            fin <= 1'b1;
            d   <= (r_fin > 6'd31) ? 5'd31 : r_fin[4:0];
          end else begin
            bitm    <= bitm >> 1;
            d       <= r_new | (bitm >> 1);
            det_rst <= 1'b1;
          end
        end
        default: ;
      endcase
    end
  end

endmodule
