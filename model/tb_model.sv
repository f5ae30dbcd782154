// Icarus bench of the VETIQ model (model bench and its tests; not synthesised).
// A baseband source, clocked by CKR like the whole-circuit bench's, presents one frame's
// codes I, Q (sign-magnitude, 7 bits) on each falling CKR edge while EN = 1; the encoder
// RTL (rtl/vetiq_enc.sv) samples them on CKR's rise and launches the words, which the
// model takes on CKR's fall. Every model update is logged, one line a carrier cycle:
//   fall  k  si  iw  sq  qw  y_re  y_im
// fall: CKR falls so far (the frame whose words the model holds), k: carrier cycles since
// that fall, then the words taken at that fall (hex) and the output (V peak).
// Settings: +define+MODEL_TABLE=\"path\" (the model's table; none = the ideal modulator),
// plusargs +codes=FILE (frames: two signed codes I Q a line, -63..63) and +out=FILE (the
// log); TAIL frames of zero follow the codes. (The table comes in as a macro: Icarus 13
// cannot pass a string parameter on from a parameter of the module above, only a literal.)
`timescale 1ps / 1fs
module tb_model;
`ifndef MODEL_TABLE
`define MODEL_TABLE ""
`endif
  string CODES, OUT;
  parameter int    TAIL  = 4;
  localparam real TC_PS = 2304.5723;
  localparam real FRAME_PS = 8.0 * TC_PS;
  localparam int NMAX = 1 << 16;

  logic ckr = 1'b0, en = 1'b0;
  logic [6:0] i_code = 7'd0, q_code = 7'd0;
  logic si, sq;
  logic [13:0] iw, qw;
  real y_re, y_im;
  logic cyc;

  vetiq_enc u_enc (.ckr(ckr), .en(en), .i(i_code), .q(q_code), .si(si), .sq(sq), .iw(iw), .qw(qw));
  vetiq_model #(.TABLE(`MODEL_TABLE)) u_model (.en(en), .ckr(ckr), .si(si), .sq(sq), .iw(iw), .qw(qw),
                                        .y_re(y_re), .y_im(y_im), .cyc(cyc));

  int ci[0:NMAX-1], cq[0:NMAX-1];
  int nframes = 0, next = 0, falls = 0, fd_out;
  logic lsi, lsq;
  logic [13:0] liw, lqw;
  realtime t_fall;

  function automatic logic [6:0] sm(input int c);
    return c < 0 ? {1'b1, 6'(-c)} : {1'b0, 6'(c)};
  endfunction

  initial begin : read_codes
    int fd, n, a, b;
    string line;
    if (!$value$plusargs("codes=%s", CODES) || !$value$plusargs("out=%s", OUT))
      $fatal(1, "tb_model: give +codes=FILE and +out=FILE");
    fd = $fopen(CODES, "r");
    if (fd == 0) $fatal(1, "tb_model: cannot open %s", CODES);
    while (!$feof(fd)) begin
      line = "";
      n = $fgets(line, fd);
      if (n > 0 && line.len() > 1 && line.substr(0, 0) != "#") begin
        n = $sscanf(line, "%d %d", a, b);
        if (n != 2 || a < -63 || a > 63 || b < -63 || b > 63)
          $fatal(1, "tb_model: %s: bad line: %s", CODES, line);
        if (nframes >= NMAX) $fatal(1, "tb_model: more than %0d frames", NMAX);
        ci[nframes] = a; cq[nframes] = b; nframes++;
      end
    end
    $fclose(fd);
    if (nframes == 0) $fatal(1, "tb_model: %s holds no frame", CODES);
    fd_out = $fopen(OUT, "w");
    if (fd_out == 0) $fatal(1, "tb_model: cannot write %s", OUT);
  end

  // CKR, and EN after one frame (the encoder's reset releases through two CKR edges)
  always #(FRAME_PS / 2.0) ckr = ~ckr;
  initial #(FRAME_PS * 1.25) en = 1'b1;

  // the source: the next frame's codes on each falling CKR edge while EN = 1
  always @(negedge ckr) begin
    if (en) begin
      i_code <= next < nframes ? sm(ci[next]) : 7'd0;
      q_code <= next < nframes ? sm(cq[next]) : 7'd0;
      next <= next + 1;
    end
    falls <= falls + 1;
    lsi <= si; liw <= iw; lsq <= sq; lqw <= qw;
    t_fall <= $realtime;
  end

  always @(cyc)
    if ($realtime > 0)
      $fdisplay(fd_out, "%0d %0d %0d %h %0d %h %.9e %.9e", falls, $rtoi(($realtime - t_fall) / TC_PS),
                lsi, liw, lsq, lqw, y_re, y_im);

  initial begin
    wait (nframes > 0);
    #(FRAME_PS * (nframes + TAIL + 4));
    $fclose(fd_out);
    $finish;
  end
endmodule
