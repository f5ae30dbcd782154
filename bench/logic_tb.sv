// VETIQ logic bench: the encoder (rtl/vetiq_enc.sv) checked by itself and through the
// model (model/vetiq_model.sv, ideal modulator, TABLE = ""). Icarus, iverilog -g2012;
// run by scripts/logic_bench.py (command bench `logic`), which compiles it with the RTL
// and the model and reads the figures it prints.
//
// What it expects, from the VETIQ architecture (Logic, Timing, Pins) and the model's
// interface, written here without the RTL's functions:
// - Code c (bit 6 sign, bits 5:0 magnitude m) launches sign c[6], LSB word bits [6:0]
//   with (m mod 8) ones from bit 0 up, MSB word bits [13:7] with (m div 8) ones from
//   bit 7 up. Negative zero (sign set, magnitude 0) launches sign 1 and no bit: the IP
//   passes the sign bit on as it comes and no cell conducts, so the output is nominally
//   code zero's (the model's exactly).
// - Latency: a code on I, Q at a CKR rise is launched at the next rise.
// - EN = 0 clears the launched words and signs at once (asynchronous), clock or no clock.
//   After EN rises, the first two CKR rises release the two synchroniser flip-flops;
//   the third samples the first code, which the fourth launches. Until then the
//   launched words are code zero.
// - Launched words change only at a CKR rise or as EN falls.
// - Model: words taken at CKR's fall (four carrier cycles after the launch), acting from
//   the next carrier cycle on; once a code has been launched SETTLE frames in a row the
//   output is within TOL units of G_IDEAL (I + jQ), read a quarter frame after the
//   next rise (before the next take). After a change from a settled code, the output
//   first moves (by DEP of the step, from where it stood at the launch) after the take
//   and within two carrier cycles of it: the word acts from the next carrier cycle,
//   whose update may come at its start or at its end. With EN = 0 the words clear and
//   the output decays to zero.
//
// Stimulus (fixed seed SEED, own xorshift generator): power-up with every pin unknown
// and no clock, EN falling from unknown to 0; EN released in mid-frame; held codes:
// zero, negative zero, +/-63 in every quadrant, every magnitude on both axes with both
// signs (sweeps up and down across every LSB and segment boundary), both sides of each
// segment boundary 7|8 .. 55|56 with sign changes on both axes, random codes; codes
// changed every frame: every code on each axis, +/-63 and 0/-0 alternating, boundary
// pairs, random codes; EN falling in mid-run at several phases, low for part of a frame,
// several frames with CKR running or stopped, and again during the release.
// EN changes stay 2 ns or more from a CKR rise: zero-delay RTL shows no metastability,
// which is what the two release flip-flops are there for.
//
// Prints each failure as a FAIL line (the first MAX_PRINT), then the figures
// checks, failures, word_checks, model_checks, latency_checks and model_updates, and
// last the line "logic_bench_end".
`timescale 1ps / 1fs
module logic_tb;

  // ---- timing (VETIQ architecture, Frequencies) ----
  localparam real T_CKR = 1.0e12 / 54.24e6;  // frame period, 18,436.6 ps
  localparam real T_C   = T_CKR / 8.0;       // carrier cycle, 2,304.6 ps
  localparam real T_IN  = 3000.0;            // inputs change 3 ns after each CKR rise
  localparam real T_CHK = 1000.0;            // launched words read 1 ns after each rise
  localparam real T_ENC = 200.0;             // words read 0.2 ns after EN falls

  // ---- model checks ----
  localparam int  SETTLE = 5;     // launches of one code in a row before its output is judged
  localparam int  HOLD   = 6;     // frames a held code stays on the inputs (>= SETTLE)
  localparam real TOL    = 0.25;  // settled output within a quarter unit: |y - G(I + jQ)| <= TOL * G
  localparam real DEP    = 0.02;  // output has moved: by DEP of the step plus 0.01 unit
  localparam real LAT_LATE = 2.0; // first movement within 2 carrier cycles after the take

  localparam int  MAX_PRINT = 40;
  localparam logic [31:0] SEED = 32'h5EED_1A7E;
  localparam logic [6:0] ZERO = 7'h00;
  localparam logic [6:0] NZERO = 7'h40;  // negative zero

  // ---- the encoder and the model ----
  logic ckr = 1'b0;
  logic en;
  logic [6:0] i, q;
  wire si, sq;
  wire [13:0] iw, qw;
  wire cyc;
`ifdef MODEL_BITS
  wire [63:0] y_re_bits, y_im_bits;
  real y_re, y_im;
  always @(y_re_bits) y_re = $bitstoreal(y_re_bits);
  always @(y_im_bits) y_im = $bitstoreal(y_im_bits);
`else
  real y_re, y_im;
`endif

  vetiq_enc u_enc (.ckr(ckr), .en(en), .i(i), .q(q), .si(si), .sq(sq), .iw(iw), .qw(qw));

  vetiq_model #(.TABLE("")) u_model (
      .en(en), .ckr(ckr), .si(si), .sq(sq), .iw(iw), .qw(qw),
`ifdef MODEL_BITS
      .y_re_bits(y_re_bits), .y_im_bits(y_im_bits),
`else
      .y_re(y_re), .y_im(y_im),
`endif
      .cyc(cyc));

  real G;  // G_IDEAL of the model, V a unit

  // ---- counts ----
  int failures = 0, word_checks = 0, model_checks = 0, latency_checks = 0, model_updates = 0;
  real lat_min = 1.0e9, lat_max = -1.0e9;  // first movement after the launch, carrier cycles

  task automatic fail(input string msg);
    failures++;
    if (failures <= MAX_PRINT) $display("FAIL at %0.3f ns: %s", $realtime / 1000.0, msg);
  endtask

  // ---- the bench's own reference of the words ----
  function automatic logic [13:0] ref_word(input logic [5:0] mag);
    int nm, nl;
    logic [7:0] ones_m, ones_l;
    nm = mag / 8;                        // MSB cells of eight units
    nl = mag % 8;                        // LSB cells of one unit
    ones_m = (8'd1 << nm) - 8'd1;        // nm ones from the bottom
    ones_l = (8'd1 << nl) - 8'd1;
    return {ones_m[6:0], ones_l[6:0]};
  endfunction

  function automatic int units(input logic [6:0] c);  // signed unit count of a code
    return c[6] ? -int'(c[5:0]) : int'(c[5:0]);
  endfunction

  function automatic string code_str(input logic [6:0] c);
    if (c === NZERO) return "-0";
    return $sformatf("%0d", units(c));
  endfunction

  // ---- stimulus timing, recorded where the bench drives the pins ----
  real t_rise = -1.0e12;     // the last CKR rise
  real t_en_fall = -1.0e12;  // the last EN fall

  // One frame: CKR rises at its start (if clk), falls at its middle; the inputs change
  // T_IN after the start; EN falls at fall_at and rises at rise_at (ps into the frame;
  // negative: no change).
  task automatic frame(input logic [6:0] ni, input logic [6:0] nq, input bit clk,
                       input real fall_at, input real rise_at);
    fork
      begin
        if (clk) begin t_rise = $realtime; ckr = 1'b1; end
        #(T_CKR / 2.0);
        if (clk) ckr = 1'b0;
      end
      begin #(T_IN); i = ni; q = nq; end
      begin if (fall_at >= 0.0) begin #(fall_at); t_en_fall = $realtime; en = 1'b0; end end
      begin if (rise_at >= 0.0) begin #(rise_at); en = 1'b1; end end
      begin #(T_CKR); end
    join
  endtask

  task automatic run(input logic [6:0] ni, input logic [6:0] nq);
    frame(ni, nq, 1'b1, -1.0, -1.0);
  endtask

  task automatic hold(input logic [6:0] ni, input logic [6:0] nq);
    repeat (HOLD) run(ni, nq);
  endtask

  // ---- fixed-seed generator (xorshift32) ----
  `include "logic_rand.svh"
  function automatic logic [6:0] rand_nonzero();  // a magnitude of 1 to 63, either sign
    logic [6:0] c;
    c = rand_code();
    if (c[5:0] == 6'd0) c[5:0] = 6'd1 + (next_rand() % 63);
    return c;
  endfunction
  // EN change time: 2 ns or more from either CKR rise of the frame
  function automatic real rand_phase();
    return 2000.0 + (next_rand() % 1000) / 1000.0 * (T_CKR - 4000.0);
  endfunction

  function automatic logic [6:0] c(input int v);  // sign-magnitude code of v (-63..63)
    return (v < 0) ? {1'b1, 6'(-v)} : {1'b0, 6'(v)};
  endfunction

  // ---- reference state ----
  bit ref_on = 1'b0;             // from EN's first fall on
  int n_rise = 0;                // CKR rises since EN rose, while EN is high
  logic [6:0] smp_i = ZERO, smp_q = ZERO;  // codes the encoder should hold
  logic [6:0] exp_i = ZERO, exp_q = ZERO;  // codes the encoder should launch

  // model target: unit counts of the launched words, and how many rises in a row launched them
  int tg_i = 0, tg_q = 0, tg_run = 0;
  // latency watch over the frame after a change from a settled code
  bit w_on = 1'b0;
  real w_rise, w_thr, w_t1, w_yr, w_yi;
  int w_oi, w_oq, w_ni, w_nq;

  task automatic check_words(input string when);
    logic [13:0] ei, eq;
    ei = ref_word(exp_i[5:0]);
    eq = ref_word(exp_q[5:0]);
    word_checks += 4;
    if (si !== exp_i[6])
      fail($sformatf("%s: I sign %b, expected %b (I code %s)", when, si, exp_i[6], code_str(exp_i)));
    if (sq !== exp_q[6])
      fail($sformatf("%s: Q sign %b, expected %b (Q code %s)", when, sq, exp_q[6], code_str(exp_q)));
    if (iw !== ei)
      fail($sformatf("%s: I word %b_%b, expected %b_%b (I code %s)", when, iw[13:7], iw[6:0],
                     ei[13:7], ei[6:0], code_str(exp_i)));
    if (qw !== eq)
      fail($sformatf("%s: Q word %b_%b, expected %b_%b (Q code %s)", when, qw[13:7], qw[6:0],
                     eq[13:7], eq[6:0], code_str(exp_q)));
  endtask

  function automatic real y_err(input real yr, input real yi, input int ui, input int uq);
    return $sqrt((yr - G * ui) ** 2 + (yi - G * uq) ** 2);
  endfunction

  task automatic judge_latency();
    real d;
    w_on = 1'b0;
    latency_checks++;
    if (w_t1 < 0.0) begin
      fail($sformatf("model output did not move within a frame of the launch (%0d%+0dj to %0d%+0dj units)",
                     w_oi, w_oq, w_ni, w_nq));
      return;
    end
    d = (w_t1 - w_rise) / T_C;
    if (d < lat_min) lat_min = d;
    if (d > lat_max) lat_max = d;
    if (w_t1 <= w_rise + T_CKR / 2.0)
      fail($sformatf("model output moved %0.2f carrier cycles after the launch, before the take at 4 (%0d%+0dj to %0d%+0dj units)",
                     d, w_oi, w_oq, w_ni, w_nq));
    else if (w_t1 > w_rise + T_CKR / 2.0 + LAT_LATE * T_C)
      fail($sformatf("model output moved %0.2f carrier cycles after the launch, later than 4 + %0.0f (%0d%+0dj to %0d%+0dj units)",
                     d, LAT_LATE, w_oi, w_oq, w_ni, w_nq));
  endtask

  // each CKR rise: the reference launches, the words and the model are checked
  always @(posedge ckr) if (ref_on) begin : at_rise
    int ni, nq, p_i, p_q, p_run;
    real t0, err;
    t0 = $realtime;
    if (en === 1'b1) begin
      n_rise++;
      if (n_rise >= 4) begin exp_i = smp_i; exp_q = smp_q; end
      else begin exp_i = ZERO; exp_q = ZERO; end
      if (n_rise >= 3) begin smp_i = i; smp_q = q; end
    end else begin
      n_rise = 0;
      exp_i = ZERO; exp_q = ZERO;
    end
    // the model's target
    if (w_on) judge_latency();
    ni = units(exp_i);
    nq = units(exp_q);
    p_i = tg_i; p_q = tg_q; p_run = tg_run;
    if (ni == tg_i && nq == tg_q) tg_run++;
    else begin
      if (p_run >= SETTLE && en === 1'b1) begin
        w_on = 1'b1; w_rise = t0; w_t1 = -1.0; w_yr = y_re; w_yi = y_im;
        w_oi = p_i; w_oq = p_q; w_ni = ni; w_nq = nq;
        w_thr = DEP * $sqrt(real'((ni - p_i) ** 2 + (nq - p_q) ** 2)) + 0.01;
      end
      tg_i = ni; tg_q = nq; tg_run = 1;
    end
    #(T_CHK);
    if (t_en_fall < t0) check_words("after CKR rise");
    #(T_CKR / 4.0 - T_CHK);
    // settled output of the launches up to the previous rise (this one is taken at T/2)
    if (p_run >= SETTLE && t_en_fall < t0) begin
      model_checks++;
      err = y_err(y_re, y_im, p_i, p_q);
      if (!(err <= TOL * G))
        fail($sformatf("model output %0.5f%+0.5fj V, expected %0.5f%+0.5fj V (%0d%+0dj units x G_IDEAL), off by %0.3f units",
                       y_re, y_im, G * p_i, G * p_q, p_i, p_q, err / G));
    end
  end

  // EN falls: everything clears at once
  always @(negedge en) begin
    ref_on = 1'b1;
    n_rise = 0;
    smp_i = ZERO; smp_q = ZERO;
    exp_i = ZERO; exp_q = ZERO;
    w_on = 1'b0;
    tg_i = 0; tg_q = 0; tg_run = 0;
    #(T_ENC);
    check_words("after EN fell");
  end

  // launched words move only at a CKR rise or as EN falls
  always @(si, sq, iw, qw)
    if (ref_on && $realtime != t_rise && $realtime != t_en_fall)
      fail($sformatf("launched words changed %0.3f ns after the CKR rise, not at a rise or EN's fall",
                     ($realtime - t_rise) / 1000.0));

  // each model update: watch for the first movement after a change
  always @(cyc) if (ref_on) begin
    #1;  // read the output 1 ps after cyc toggles
    model_updates++;
    if (w_on && w_t1 < 0.0 && $sqrt((y_re - w_yr) ** 2 + (y_im - w_yi) ** 2) > w_thr * G)
      w_t1 = $realtime - 1.0;
  end

  // ---- the run ----
  int k, m, b;
  logic [6:0] ci, cq;
  initial begin
    G = u_model.G_IDEAL;
    if (!(G > 0.0 && G < 1.0e3))
      $fatal(1, "logic bench: the model's G_IDEAL (%g) is not a usable gain", G);
    $display("logic bench: seed %h, model G_IDEAL %g V a unit, tolerance %0.2f unit, settle %0d frames",
             SEED, G, TOL, SETTLE);

    // power-up: every pin unknown, then known codes, CKR low, EN from unknown to 0; no clock
    en = 1'bx; i = 7'bx; q = 7'bx;
    #(500.0);
    i = 7'h2a; q = 7'h55;
    #(500.0);
    t_en_fall = $realtime; en = 1'b0;
    for (k = 0; k < 3; k++) begin
      frame(rand_code(), rand_code(), 1'b0, -1.0, -1.0);
      check_words("EN low, no clock yet");
    end
    // the clock runs with EN low
    repeat (SETTLE + 2) run(rand_code(), rand_code());
    // release in mid-frame, codes changed every frame
    frame(rand_nonzero(), rand_nonzero(), 1'b1, -1.0, rand_phase());
    repeat (12) run(rand_nonzero(), rand_nonzero());

    // ---- held codes ----
    hold(ZERO, ZERO);  hold(NZERO, ZERO);  hold(ZERO, NZERO);  hold(NZERO, NZERO);
    hold(ZERO, ZERO);  hold(NZERO, NZERO);
    hold(c(63), c(63));   hold(c(-63), c(-63)); hold(c(63), c(-63)); hold(c(-63), c(63));
    hold(c(63), ZERO);    hold(ZERO, c(63));    hold(c(-63), NZERO);  hold(NZERO, c(-63));
    hold(ZERO, ZERO);
    // every magnitude, one step at a time: I up with Q down, then I down with Q up
    for (m = 0; m <= 63; m++) hold(c(m), c(-(63 - m)));
    for (m = 63; m >= 0; m--) hold(c(-m), c(63 - m));
    // every magnitude, sign changes on both axes at each step
    for (m = 0; m <= 63; m++) begin
      hold(c(m), c(-(m ^ 21)));
      hold(c(-m), c(m ^ 21));
    end
    // both sides of each segment boundary, on both axes, with sign changes
    for (b = 8; b <= 56; b += 8) begin
      hold(c(b - 1), c(b));
      hold(c(b), c(b - 1));
      hold(c(-b), c(-(b - 1)));
      hold(c(b - 1), c(-b));
      hold(c(-(b - 1)), c(b));
    end
    for (k = 0; k < 48; k++) hold(rand_code(), rand_code());

    // ---- codes changed every frame ----
    for (k = 0; k < 128; k++) run(7'(k), rand_code());
    for (k = 0; k < 128; k++) run(rand_code(), 7'(127 - k));
    for (k = 0; k < 16; k++) run(k[0] ? c(63) : c(-63), k[0] ? c(-63) : c(63));
    for (k = 0; k < 8; k++) run(k[0] ? NZERO : ZERO, k[0] ? ZERO : NZERO);
    for (b = 8; b <= 56; b += 8) begin
      run(c(b - 1), c(b)); run(c(b), c(b - 1)); run(c(b - 1), c(b));
      run(c(-b), c(-(b - 1))); run(c(-(b - 1)), c(-b)); run(c(b), c(-b));
    end
    for (k = 0; k < 1000; k++) run(rand_code(), rand_code());

    // ---- EN falling in mid-run ----
    // low for part of a frame, no CKR rise while low
    repeat (3) run(rand_nonzero(), rand_nonzero());
    frame(rand_nonzero(), rand_nonzero(), 1'b1, 2000.0, T_CKR - 2000.0);
    repeat (8) run(rand_nonzero(), rand_nonzero());
    // low across one rise, then across three, CKR running
    for (k = 1; k <= 3; k += 2) begin
      frame(rand_nonzero(), rand_nonzero(), 1'b1, rand_phase(), -1.0);
      repeat (k - 1) run(rand_nonzero(), rand_nonzero());
      frame(rand_nonzero(), rand_nonzero(), 1'b1, -1.0, rand_phase());
      repeat (8) run(rand_nonzero(), rand_nonzero());
    end
    // a held code, EN low long enough for the output to decay, the code held on after
    hold(c(45), c(-22));
    frame(c(45), c(-22), 1'b1, rand_phase(), -1.0);
    repeat (SETTLE + 2) run(c(45), c(-22));
    frame(c(45), c(-22), 1'b1, -1.0, rand_phase());
    hold(c(45), c(-22));
    hold(c(-9), c(17));
    // CKR stopped while EN is low, restarted before EN rises
    frame(rand_nonzero(), rand_nonzero(), 1'b1, rand_phase(), -1.0);
    for (k = 0; k < 3; k++) begin
      frame(rand_nonzero(), rand_nonzero(), 1'b0, -1.0, -1.0);
      check_words("EN low, CKR stopped");
    end
    run(rand_nonzero(), rand_nonzero());
    frame(rand_nonzero(), rand_nonzero(), 1'b1, -1.0, rand_phase());
    repeat (8) run(rand_nonzero(), rand_nonzero());
    // CKR stopped while EN is low, EN rises before CKR restarts
    frame(rand_nonzero(), rand_nonzero(), 1'b1, rand_phase(), -1.0);
    frame(rand_nonzero(), rand_nonzero(), 1'b0, -1.0, -1.0);
    frame(rand_nonzero(), rand_nonzero(), 1'b0, -1.0, rand_phase());
    check_words("EN high, CKR not restarted");
    repeat (8) run(rand_nonzero(), rand_nonzero());
    // EN falls again during the release (after one and after two rises), at several phases
    for (k = 1; k <= 2; k++) begin
      frame(rand_nonzero(), rand_nonzero(), 1'b1, rand_phase(), -1.0);
      frame(rand_nonzero(), rand_nonzero(), 1'b1, -1.0, rand_phase());
      repeat (k - 1) run(rand_nonzero(), rand_nonzero());
      frame(rand_nonzero(), rand_nonzero(), 1'b1, rand_phase(), -1.0);
      frame(rand_nonzero(), rand_nonzero(), 1'b1, -1.0, rand_phase());
      repeat (8) run(rand_nonzero(), rand_nonzero());
    end
    for (k = 0; k < 6; k++) begin
      frame(rand_code(), rand_code(), 1'b1, rand_phase(), -1.0);
      frame(rand_code(), rand_code(), 1'b1, -1.0, rand_phase());
      repeat (6) run(rand_code(), rand_code());
    end
    hold(c(-63), c(-63));
    hold(ZERO, ZERO);
    run(ZERO, ZERO);

    $display("model output first moved %0.2f to %0.2f carrier cycles after the launch (take at 4)",
             lat_min, lat_max);
    $display("word_checks = %0d", word_checks);
    $display("model_checks = %0d", model_checks);
    $display("latency_checks = %0d", latency_checks);
    $display("model_updates = %0d", model_updates);
    $display("checks = %0d", word_checks + model_checks + latency_checks);
    $display("failures = %0d", failures);
    $display("logic_bench_end");
    $finish;
  end

endmodule
