// Bench (not synthesised): the logic of the whole-circuit benches (top, scoring), run in
// Icarus before the analog run. The baseband source (bench/top_source.sv) and the
// encoder's RTL (rtl/vetiq_enc.sv, through bench/enc_cosim.sv, which adds the routed
// logic's slow-corner launch delay) are clocked by CKR as the analog run will give it:
// its first rising edge at +ckr0_ps= (ps), then one every frame of 8 carrier cycles.
// EN follows the decks' EN source (bench/top.sp, bench/scoring.sp): a short pulse
// while CKR is still held low, then high from 2.1 ns.
// Every change of the launched words is printed as one line:
//   W <time in ps> <si> <sq> <iw, 14 bits> <qw, 14 bits>
// and scripts/top_bench.py turns them into PWL sources for the deck. The digital run
// replaces a co-simulation in the deck: any event-driven XSPICE instance there cut the
// analog time steps of the whole circuit (VETIQ design notes, the top bench's run time).
`timescale 1ps / 1fs
module top_words;
  localparam real FRAME_PS = 8.0 * 2304.5723;  // one CKR period, 8 carrier cycles
  real ckr0_ps, end_ps;
  reg ckr = 1'b0, en = 1'b0;
  wire si, sq;
  wire [13:0] iw, qw;

  top_source u_src (.ckr(ckr), .en(en), .si(si), .sq(sq), .iw(iw), .qw(qw));

  initial begin
    if (!$value$plusargs("ckr0_ps=%f", ckr0_ps) || !$value$plusargs("end_ps=%f", end_ps)) begin
      $display("ERROR: top_words needs +ckr0_ps= and +end_ps=");
      $fatal(1);
    end
    if (ckr0_ps < 2200.0) begin
      $display("ERROR: CKR's first rise (%0.1f ps) must come after EN's rise at 2.1 ns", ckr0_ps);
      $fatal(1);
    end
  end

  // EN as the decks drive it (50 % points of the PWL through the kit buffer, about
  // 50 ps later; CKR does not run before it rises).
  initial begin
    #600 en = 1'b1;
    #500 en = 1'b0;
    #1000 en = 1'b1;
  end

  // CKR: rising edges at ckr0 + k FRAME, 50 % duty, placed from absolute times so
  // that no rounding adds up over the run
  initial begin : clock
    integer k;
    #1;
    for (k = 0; ; k = k + 1) begin
      #(ckr0_ps + k * FRAME_PS - $realtime) ckr = 1'b1;
      #(ckr0_ps + (k + 0.5) * FRAME_PS - $realtime) ckr = 1'b0;
    end
  end

  always @(si or sq or iw or qw)
    $display("W %0.3f %b %b %b %b", $realtime, si, sq, iw, qw);

  initial begin
    #1;
    #(end_ps);
    $display("END %0.3f", $realtime);
    $finish;
  end
endmodule
