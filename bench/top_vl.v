// Bench wrapper (not synthesised): the top bench's baseband source and encoder as one
// model for ngspice's d_cosim, compiled by Verilator through ngspice's vlnggen (see
// the Makefile). It has one input and one output vector, since the shim takes the
// ports vector by vector:
//   din  = {CKR, EN}
//   dout = {SI, SQ, IW[13:0], QW[13:0]}
`timescale 1ps / 1ps
module top_vl (input wire [1:0] din, output wire [29:0] dout);
  wire si, sq;
  wire [13:0] iw, qw;
  top_source u_src (.ckr(din[1]), .en(din[0]), .si(si), .sq(sq), .iw(iw), .qw(qw));
  assign dout = {si, sq, iw, qw};
endmodule
