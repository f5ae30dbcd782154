// Bench wrapper (not synthesised): rtl/vetiq_enc.sv in the whole-circuit benches'
// logic run (bench/top_words.sv, Icarus). It adds the launch delay that the routed
// logic shows at the slow Liberty corner (LAUNCH_PS, written by the Makefile from
// OpenSTA into build/rtl/launch_delay.vh), so the analog side sees the words as late
// as the flow's slow corner launches them (architecture, Timing; DR-1, DR-2).
`timescale 1ps / 1ps
`include "launch_delay.vh"
module enc_launch (
    input  wire        ckr,
    input  wire        en,
    input  wire [6:0]  i,
    input  wire [6:0]  q,
    output wire        si,
    output wire        sq,
    output wire [13:0] iw,
    output wire [13:0] qw
);
  wire        si_r, sq_r;
  wire [13:0] iw_r, qw_r;
  vetiq_enc u_enc (.ckr(ckr), .en(en), .i(i), .q(q), .si(si_r), .sq(sq_r), .iw(iw_r), .qw(qw_r));
  assign #(`LAUNCH_PS) si = si_r;
  assign #(`LAUNCH_PS) sq = sq_r;
  assign #(`LAUNCH_PS) iw = iw_r;
  assign #(`LAUNCH_PS) qw = qw_r;
endmodule
