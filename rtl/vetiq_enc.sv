// VETIQ binary-to-thermometer encoder with retiming (logic, VDDD domain).
//
// Clocked by CKR (54.24 MHz, fc / 8), which div4 makes from the carrier on the
// analog side (architecture, Timing; DR-2). On each rising CKR edge it samples the
// sign-magnitude codes I and Q and launches the previous frame's words:
//   sign, 7 MSB thermometer bits (from magnitude[5:3], weight 8 each) and
//   7 LSB thermometer bits (from magnitude[2:0], weight 1 each).
// sgen registers the launched words four carrier cycles later on the analog side
// (DR-1), so this block only has to settle its outputs within three carrier cycles.
//
// EN = 0 resets asynchronously; the release is synchronised through two flip-flops
// on CKR (DR-8). Reset launches code zero (no sign, no bits).
//
// Word layout of iw/qw, as sgen's IW/QW pins take them:
//   w[6:0]  LSB thermometer, bit k set when magnitude[2:0] > k
//   w[13:7] MSB thermometer, bit 7+k set when magnitude[5:3] > k
`timescale 1ns / 1ps
module vetiq_enc (
    input  logic        ckr,  // frame clock, 54.24 MHz
    input  logic        en,   // 1 runs, 0 resets (asynchronous assert)
    input  logic [6:0]  i,    // I code: bit 6 sign (1 = negative), bits 5:0 magnitude
    input  logic [6:0]  q,    // Q code, same format
    output logic        si,   // I sign launched to sgen
    output logic        sq,   // Q sign launched to sgen
    output logic [13:0] iw,   // I thermometer word launched to sgen
    output logic [13:0] qw    // Q thermometer word launched to sgen
);

  // Reset release synchroniser: two flip-flops on CKR, cleared while EN = 0.
  logic [1:0] rst_sync;
  always_ff @(posedge ckr or negedge en) begin
    if (!en) rst_sync <= 2'b00;
    else     rst_sync <= {rst_sync[0], 1'b1};
  end
  wire run_n = rst_sync[1];

  // 3-bit binary to 7-bit thermometer: bit k is set when v > k.
  function automatic logic [6:0] therm3(input logic [2:0] v);
    for (int k = 0; k < 7; k++) therm3[k] = (v > 3'(k));
  endfunction

  function automatic logic [13:0] word(input logic [5:0] mag);
    return {therm3(mag[5:3]), therm3(mag[2:0])};
  endfunction

  // Sample the codes, then launch the previous frame's words.
  logic [6:0] i_s, q_s;
  always_ff @(posedge ckr or negedge run_n) begin
    if (!run_n) begin
      i_s <= '0;
      q_s <= '0;
      si  <= 1'b0;
      sq  <= 1'b0;
      iw  <= '0;
      qw  <= '0;
    end else begin
      i_s <= i;
      q_s <= q;
      si  <= i_s[6];
      sq  <= q_s[6];
      iw  <= word(i_s[5:0]);
      qw  <= word(q_s[5:0]);
    end
  end

endmodule
