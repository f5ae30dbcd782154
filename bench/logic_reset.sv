// VETIQ logic reset test: the encoder (rtl/vetiq_enc.sv) in Icarus, iverilog -g2012; run by
// scripts/logic_bench.py (command bench `logic`). It counts the launched outputs
// (si, sq, iw[13:0], qw[13:0]: 30 bits) that are ever X or Z from EN's first fall on:
// while EN is low and for the frames after each release, and through the run between.
// The inputs are always known (0 or 1) once EN has fallen, otherwise arbitrary.
//
// Cases:
// - power-up: every pin unknown (as while the supplies ramp), then CKR low and known
//   codes, then EN from unknown to 0, with no CKR edge before or during the reset; CKR
//   starts 100 ns later with EN still low, and EN rises in mid-frame;
// - EN falling in mid-run at several phases (0 and 1 ps after a CKR rise among them),
//   low with CKR running or stopped, released in mid-frame or together with a rise.
// An EN that is 0 by a variable's initial value, with no event ever, is no case here:
// an edge-triggered clear in RTL cannot see it, whereas the flip-flops clear on the level.
//
// Outputs are read every SAMPLE ps and just after each change of the pins. Prints the
// first unknowns seen (UNKNOWN lines), then reset_checks (instants read) and
// reset_unknowns (output bits found X or Z at least once), and "logic_reset_end".
`timescale 1ps / 1fs
module logic_reset_tb;

  localparam real T_CKR = 1.0e12 / 54.24e6;  // frame period, 18,436.6 ps
  localparam real SAMPLE = 250.0;            // ps between reads
  localparam logic [31:0] SEED = 32'h0E5E_7A11;
  localparam int MAX_PRINT = 20;

  logic ckr, en;
  logic [6:0] i, q;
  wire si, sq;
  wire [13:0] iw, qw;

  vetiq_enc u_enc (.ckr(ckr), .en(en), .i(i), .q(q), .si(si), .sq(sq), .iw(iw), .qw(qw));

  `include "logic_rand.svh"

  // ---- reading the outputs ----
  bit on = 1'b0;                 // from EN's first fall on
  logic [29:0] seen = '0;        // output bits found X or Z
  int reads = 0, printed = 0;

  function automatic string bit_name(input int k);
    if (k == 29) return "si";
    if (k == 28) return "sq";
    if (k >= 14) return $sformatf("iw[%0d]", k - 14);
    return $sformatf("qw[%0d]", k);
  endfunction

  task automatic read_outputs();
    logic [29:0] v;
    v = {si, sq, iw, qw};
    reads++;
    for (int k = 0; k < 30; k++)
      if (v[k] === 1'bx || v[k] === 1'bz) begin
        if (!seen[k] && printed < MAX_PRINT) begin
          printed++;
          $display("UNKNOWN at %0.3f ns: %s is %b (EN %b)", $realtime / 1000.0, bit_name(k), v[k], en);
        end
        seen[k] = 1'b1;
      end
  endtask

  always begin
    #(SAMPLE);
    if (on) read_outputs();
  end
  // 1 ps after any pin or output changes
  always @(ckr, en, i, q, si, sq, iw, qw) if (on) begin
    #1;
    read_outputs();
  end
  always @(negedge en) on = 1'b1;

  // ---- stimulus ----
  // n frames; CKR runs if clk; EN changes at en_at ps into the first frame (negative: none)
  task automatic frames(input int n, input bit clk, input real en_at, input logic en_to);
    fork
      if (en_at >= 0.0) begin #(en_at); en = en_to; end
      repeat (n) begin
        if (clk) ckr = 1'b1;
        #(3000.0);
        i = rand_code(); q = rand_code();
        #(T_CKR / 2.0 - 3000.0);
        ckr = 1'b0;
        #(T_CKR / 2.0);
      end
    join
  endtask

  initial begin
    // power-up: every pin unknown
    ckr = 1'bx; en = 1'bx; i = 7'bx; q = 7'bx;
    #(500.0);
    ckr = 1'b0; i = rand_code(); q = rand_code();
    #(500.0);
    en = 1'b0;                                    // EN from unknown to 0, no CKR edge yet
    #(100000.0);                                  // 100 ns held, no clock
    frames(4, 1'b1, -1.0, 1'b0);                  // CKR starts, EN still low
    frames(12, 1'b1, 0.37 * T_CKR, 1'b1);         // release in mid-frame

    // EN falling in mid-run, CKR running while low
    frames(3, 1'b1, 0.61 * T_CKR, 1'b0);
    frames(12, 1'b1, 0.22 * T_CKR, 1'b1);
    frames(1, 1'b1, 0.0, 1'b0);                   // with a CKR rise
    frames(12, 1'b1, 0.0, 1'b1);                  // released with a CKR rise
    frames(2, 1'b1, 1.0, 1'b0);                   // 1 ps after a rise
    frames(12, 1'b1, 1.0, 1'b1);
    frames(1, 1'b1, 0.5 * T_CKR, 1'b0);           // with a CKR fall
    frames(12, 1'b1, 0.83 * T_CKR, 1'b1);

    // EN falling, CKR stopped while low
    frames(1, 1'b1, 0.45 * T_CKR, 1'b0);
    frames(5, 1'b0, -1.0, 1'b0);
    frames(12, 1'b1, 0.3 * T_CKR, 1'b1);
    // EN rising while CKR is stopped, CKR restarting after
    frames(1, 1'b1, 0.7 * T_CKR, 1'b0);
    frames(3, 1'b0, 0.5 * T_CKR, 1'b1);
    frames(12, 1'b1, -1.0, 1'b1);

    $display("reset_checks = %0d", reads);
    $display("reset_unknowns = %0d", $countones(seen));
    $display("logic_reset_end");
    $finish;
  end

endmodule
