// tb_munco_cal: Icarus Verilog bench of munco_cal (make logic-test; signoff bench logic_reset).
//
// A 5 MHz clock and an ideal monotonic comparator: at each rising cmp_clk, q takes d >= thr
// and holds until the next cmp_clk (as munco_cmp does). After every rising clock edge the
// bench compares all ten outputs with a reference of the specified sequence, edge by edge:
//   edge 1           synchroniser first stage, outputs still 0
//   edges 2+8k..+7   trial k (k = 0..4): d = try, det_rst at +0, cmp_clk at +7, det_en high
//   edge 42          reads the last q and applies min(r + 3, 31); done still low (review R5)
//   edge 43 on       done (and fail if r = 31), det_en low, code held
// where edge 1 is the first rising edge after the later of rst_n's and en's rise. It also
// counts rising edges from rst_n's rise to done's rise, done's included, as the calibrate deck
// does, and requires 43 (review R6).
//
// Cases: rst_n released at 17 phases across one clock period (threshold 13); every
// threshold 0..32 (0: every code clears, final 3; 1..29: final thr + 2; 30, 31: final 31;
// 32: nothing clears, fail with code 31, review R7); enable cases (en rising after rst_n, en
// low throughout, en falling mid-calibration and one edge before done, en falling after done);
// rst_n falling mid-calibration and after done. One line per case, then
// "N passed, M failed" and "failures = M".
`timescale 1ns / 1ps

module tb_munco_cal;

  localparam real TCLK = 200.0;  // 5 MHz

  logic clk = 1'b0;
  logic rst_n = 1'b1;  // driven low at 10 ns: the flops see a falling edge
  logic en = 1'b0;
  logic q = 1'b0;
  logic [4:0] d;
  logic det_rst, cmp_clk, det_en, done, fail;

  munco_cal dut (
      .clk(clk), .rst_n(rst_n), .en(en), .q(q),
      .d(d), .det_rst(det_rst), .cmp_clk(cmp_clk), .det_en(det_en), .done(done), .fail(fail)
  );

  // clock: rising edges at 100 + k*200 ns, falling at k*200 ns
  always #(TCLK / 2) clk = ~clk;

  // ideal monotonic comparator, decided at cmp_clk's rise, held till its next rise
  integer thr = 13;
  always @(posedge cmp_clk) q <= #5 (d >= thr);

  // edge counter, as the calibrate deck counts: rising clk edges in (rst_n rise, done rise]
  integer edges = 0;
  integer edges_at_rst = 0;
  integer done_count = -1;
  always @(posedge clk) edges = edges + 1;
  always @(posedge rst_n) begin
    edges_at_rst = edges;
    done_count   = -1;
  end
  always @(posedge done) done_count = edges - edges_at_rst;

  integer passed = 0;
  integer failed = 0;
  integer errs;  // mismatches within the current case

  // ---- reference ----
  // {d[4:0], det_rst, cmp_clk, det_en, done, fail} after edge e (e >= 1) of a calibration with
  // an ideal comparator at threshold t
  function automatic [9:0] ref_out(input integer e, input integer t);
    integer k, j, r, tr, fc;
    begin
      r = 0;
      ref_out = 10'd0;
      if (e >= 2) begin
        for (k = 0; k < 5; k = k + 1) begin
          tr = r | (16 >> k);
          if (e >= 2 + 8 * k && e <= 9 + 8 * k) begin
            j = e - (2 + 8 * k);
            ref_out = {tr[4:0], j == 0, j == 7, 1'b1, 1'b0, 1'b0};
          end
          if (!(tr >= t)) r = tr;  // q = 0: the bit stays
        end
        fc = (r + 3 > 31) ? 31 : r + 3;
        if (e == 42) ref_out = {fc[4:0], 1'b0, 1'b0, 1'b1, 1'b0, 1'b0};
        if (e >= 43) ref_out = {fc[4:0], 1'b0, 1'b0, 1'b0, 1'b1, r == 31};
      end
    end
  endfunction

  // expected final code and fail, derived by hand (not from the reference's loop):
  // r = thr - 1 for thr 1..32, r = 0 for thr 0; final = min(r + 3, 31)
  function automatic integer hand_final(input integer t);
    hand_final = (t == 0) ? 3 : ((t + 2 > 31) ? 31 : t + 2);
  endfunction

  function automatic [9:0] outs();
    outs = {d, det_rst, cmp_clk, det_en, done, fail};
  endfunction

  // ---- helpers ----
  task automatic note(input [9:0] got, input [9:0] want, input integer e);
    begin
      if (errs < 3)
        $display("    edge %0d: got d=%0d rst=%b cmp=%b en=%b done=%b fail=%b, want d=%0d rst=%b cmp=%b en=%b done=%b fail=%b",
                 e, got[9:5], got[4], got[3], got[2], got[1], got[0],
                 want[9:5], want[4], want[3], want[2], want[1], want[0]);
      errs = errs + 1;
    end
  endtask

  // compare outputs 1 ns after each of edges e0..e1 with the reference
  task automatic follow(input integer e0, input integer e1, input integer t);
    integer e;
    begin
      for (e = e0; e <= e1; e = e + 1) begin
        @(posedge clk);
        #1;
        if (outs() !== ref_out(e, t)) note(outs(), ref_out(e, t), e);
      end
    end
  endtask

  // n edges during which every output must stay 0 (waiting / reset)
  task automatic idle(input integer n);
    integer e;
    begin
      for (e = 1; e <= n; e = e + 1) begin
        @(posedge clk);
        #1;
        if (outs() !== 10'd0) note(outs(), 10'd0, -e);
      end
    end
  endtask

  // n edges during which every output must keep the value v
  task automatic hold(input integer n, input [9:0] v);
    integer e;
    begin
      for (e = 1; e <= n; e = e + 1) begin
        @(posedge clk);
        #1;
        if (outs() !== v) note(outs(), v, 100 + e);
      end
    end
  endtask

  // rst_n low with en at level e_lvl; outputs must clear at once (asynchronous) and stay 0
  task automatic reset_all(input logic e_lvl);
    begin
      rst_n = 1'b0;
      en    = e_lvl;
      #1;
      if (outs() !== 10'd0) note(outs(), 10'd0, 0);
      idle(3);
    end
  endtask

  // wait for the next rising clk edge, then ph ns more (0 < ph < TCLK)
  task automatic at_phase(input real ph);
    begin
      @(posedge clk);
      #(ph);
    end
  endtask

  task automatic verdict(input [8*96:1] what, input integer final_code, input integer cnt);
    reg [8*64:1] tail;
    begin
      if (done !== 1'b1) $sformat(tail, "done low, code %0d", final_code);
      else $sformat(tail, "%0d edges to done, final code %0d, fail %b", cnt, final_code, fail);
      if (errs == 0) begin
        passed = passed + 1;
        $display("PASS %0s: %0s", what, tail);
      end else begin
        failed = failed + 1;
        $display("FAIL %0s: %0d mismatches; %0s", what, errs, tail);
      end
    end
  endtask

  // one calibration from rst_n's release at phase ph (en already high), threshold t
  task automatic cal_from_reset(input real ph, input integer t, input [8*96:1] what);
    begin
      errs = 0;
      thr  = t;
      reset_all(1'b1);
      at_phase(ph);
      rst_n = 1'b1;
      follow(1, 50, t);
      if (done_count !== 43) begin
        $display("    edges from rst_n rise to done rise: %0d, want 43", done_count);
        errs = errs + 1;
      end
      if (d !== hand_final(t) || fail !== (t == 32)) begin
        $display("    final code %0d fail %b, want %0d fail %b", d, fail, hand_final(t), t == 32);
        errs = errs + 1;
      end
      verdict(what, d, done_count);
    end
  endtask

  integer p, t;
  real ph;
  logic [9:0] kept;
  reg [8*96:1] label;

  initial begin
    #10;
    // ---- reset release across one clock period (review R6), threshold 13 ----
    for (p = 0; p < 16; p = p + 1) begin
      ph = (p + 0.5) * TCLK / 16.0;
      $sformat(label, "reset phase %0d/16 (+%0.2f ns after a rising edge)", p, ph);
      cal_from_reset(ph, 13, label);
    end
    cal_from_reset(TCLK / 2.0, 13, "reset at a falling edge, as the calibrate deck");

    // ---- SAR result for every threshold (ideal monotonic comparator) ----
    for (t = 0; t <= 32; t = t + 1) begin
      $sformat(label, "threshold %0d (want final %0d%0s)", t, hand_final(t), t == 32 ? ", fail" : "");
      cal_from_reset(TCLK / 2.0, t, label);
    end

    // ---- enable cases ----
    // en low at rst_n's release: wait at trial 0 with d = 0; en rises 7 cycles later
    errs = 0;
    thr  = 9;
    reset_all(1'b0);
    at_phase(TCLK / 2.0);
    rst_n = 1'b1;
    idle(7);
    #(37.0);
    en = 1'b1;
    follow(1, 50, 9);
    if (done_count !== 43 + 7) begin
      $display("    edges from rst_n rise to done rise: %0d, want 50", done_count);
      errs = errs + 1;
    end
    if (d !== hand_final(9)) errs = errs + 1;
    verdict("en rising 7 cycles after rst_n: waits at d = 0, then 43 edges from en", d, done_count);

    // en low throughout: nothing runs for 60 cycles
    errs = 0;
    reset_all(1'b0);
    at_phase(TCLK / 2.0);
    rst_n = 1'b1;
    idle(60);
    verdict("en low throughout: waits 60 cycles with every output 0", d, done_count);

    // en falling mid-calibration (trial 2, cycle 3): back to the wait within two edges,
    // then a whole calibration with r = 0 from en's next rise
    errs = 0;
    thr  = 21;
    reset_all(1'b1);
    at_phase(TCLK / 2.0);
    rst_n = 1'b1;
    follow(1, 2 + 16 + 3, 21);
    #(50.0);
    en = 1'b0;
    @(posedge clk);  // first stage sees en low
    @(posedge clk);  // second stage: wait state
    #1;
    if (outs() !== 10'd0) note(outs(), 10'd0, -1);
    idle(5);
    #(80.0);
    en = 1'b1;
    follow(1, 50, 21);
    if (d !== hand_final(21)) errs = errs + 1;
    verdict("en falling in trial 2: restarts from trial 0 with r = 0", d, done_count);

    // en falling one edge before done: the final code was applied, but done must not rise;
    // restart from trial 0
    errs = 0;
    thr  = 5;
    reset_all(1'b1);
    at_phase(TCLK / 2.0);
    rst_n = 1'b1;
    follow(1, 41, 5);
    #(50.0);
    en = 1'b0;  // first stage low at edge 42, FSM waits at edge 43
    follow(42, 42, 5);
    @(posedge clk);
    #1;
    if (outs() !== 10'd0) note(outs(), 10'd0, 43);
    idle(4);
    #(120.0);
    en = 1'b1;
    follow(1, 50, 5);
    if (d !== hand_final(5)) errs = errs + 1;
    verdict("en falling between the final code and done: no done, restarts", d, done_count);

    // en falling after done: code, done and fail hold; en high again starts nothing
    errs = 0;
    thr  = 32;  // include fail in what must hold
    reset_all(1'b1);
    at_phase(TCLK / 2.0);
    rst_n = 1'b1;
    follow(1, 45, 32);
    kept = outs();
    #(30.0);
    en = 1'b0;
    hold(20, kept);
    #(30.0);
    en = 1'b1;
    hold(60, kept);
    if (kept !== {5'd31, 1'b0, 1'b0, 1'b0, 1'b1, 1'b1}) note(kept, {5'd31, 5'b00011}, 45);
    verdict("en falling after done (fail case): code, done, fail held", d, done_count);

    // rst_n falling mid-calibration: every output clears at once; a new release recalibrates
    errs = 0;
    thr  = 17;
    reset_all(1'b1);
    at_phase(TCLK / 2.0);
    rst_n = 1'b1;
    follow(1, 30, 17);
    #(70.0);
    rst_n = 1'b0;
    #1;
    if (outs() !== 10'd0) note(outs(), 10'd0, 0);
    idle(3);
    at_phase(60.0);
    rst_n = 1'b1;
    follow(1, 50, 17);
    if (done_count !== 43 || d !== hand_final(17)) errs = errs + 1;
    verdict("rst_n falling in trial 3: clears at once, recalibrates in 43 edges", d, done_count);

    // rst_n falling after done: done and code clear at once
    errs = 0;
    #(33.0);
    rst_n = 1'b0;
    #1;
    if (outs() !== 10'd0) note(outs(), 10'd0, 0);
    idle(3);
    verdict("rst_n falling after done: done, code and det_en clear at once", d, done_count);

    $display("%0d passed, %0d failed", passed, failed);
    $display("failures = %0d", failed);
    $finish(0);
  end

  // a bench that hangs must not pass silently: bound the whole run
  initial begin
    #(TCLK * 20000);
    $display("TIMEOUT: the bench did not finish");
    $display("%0d passed, %0d failed", passed, failed + 1);
    $display("failures = %0d", failed + 1);
    $finish(0);
  end

endmodule
