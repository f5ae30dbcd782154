// vetiq_model -- real-number model of the VETIQ RF-DAC quadrature modulator
// (specification, Model; architecture, Benches, model row).
//
// What it computes, once each carrier cycle n (433.92 MHz, TC = 2.3046 ns):
//
//   x_I[n] = T_I(u_I),  x_Q[n] = T_Q(u_Q)        phasor of each axis's code, settled
//   y[n]   = sum_k h_I[k] x_I[n-k] + sum_k h_Q[k] x_Q[n-k]
//
// u_I, u_Q: the signed unit count of each axis, counted from the launched words it
//   is given: 8 x (ones in w[13:7]) + (ones in w[6:0]), negative when the sign is 1.
//   Never a binary code, so a wrong word gives a wrong count, and shows.
// T_I, T_Q: the settled output phasor of each axis alone at that count (complex
//   amplitude of the carrier at the 50-ohm load, V peak, phase referred to t = 0 of the
//   whole-circuit run's CLKIN source); from a table of transistor sweeps at one corner,
//   or the ideal modulator's G_IDEAL x u_I and j G_IDEAL x u_Q.
// h_I, h_Q: the output network's envelope response, one complex tap a carrier cycle,
//   summing to 1 (so a held code settles to T_I + T_Q): from the table (the step response
//   of that corner's sweep), or the ideal modulator's first-order response of TAU_NS.
// y = y_re + j y_im: the output's complex envelope, out(t) = Re{y exp(j 2 pi fc t)}.
//
// Timing, as sgen's word store: the words are taken at CKR's falling edge (four carrier
// cycles after the logic launched them on CKR's rise) and act from the next carrier
// cycle on. The model's carrier cycle k of a frame (k = 0..7) is updated at
// t_fall + (k + 1/2) TC; cyc toggles at each update. The update that follows each
// frame's last one is the next frame's first, a carrier cycle later; with no new CKR
// fall the updates go on for as many cycles as the response has taps, so that the
// output decays through it to zero (EN = 0 stops the divider, and so CKR).
// EN = 0 clears the words at once (sgen's store clears), and CKR falls while EN = 0 take
// zero words: the output decays to zero through the network's response.
//
// Table file (TABLE, written by the model bench, model/tables.py): text, one line a
// code and axis, lines starting with '#' are comments:
//   I <code> <re> <im>    code -63..63 (the signed unit count), V peak at the load
//   Q <code> <re> <im>
//   HI <k> <re> <im>      response tap k of the I axis, k = 0..K-1, K <= KMAX
//   HQ <k> <re> <im>      response tap k of the Q axis
// Every code of both axes and at least one tap of each must be there, or the model
// stops with $fatal: a missing table is never the ideal modulator.
//
// Icarus (iverilog -g2012) takes the real output ports as they are. Icarus 13 cannot pass
// a string parameter on from a parameter of the module above (#(.TABLE(P)) with P a
// parameter fails to elaborate): give TABLE a literal or a macro (model/tb_model.sv).
`timescale 1ps / 1fs
module vetiq_model #(
    parameter string TABLE   = "",        // "" = the ideal modulator
    // ideal modulator: volts peak at the load per unit; 8 mV is about what the circuit
    // gives at tt (each axis alone at full scale 0.496 V at the load, +3.9 dBm, 7.9 mV a
    // unit: the model bench's table at tt, extracted array)
    parameter real   G_IDEAL = 8.0e-3,
    // ideal modulator: time constant of its first-order envelope response (the output
    // network's figure in the model's interface); a table brings its corner's own taps
    parameter real   TAU_NS  = 6.0,
    parameter real   TC_PS   = 2304.5723  // carrier period, 1 / 433.92 MHz
) (
    input  logic        en,     // 0: words cleared, output decays to zero
    input  logic        ckr,    // frame clock, 54.24 MHz = fc / 8
    input  logic        si, sq, // launched signs (1 = negative)
    input  logic [13:0] iw, qw, // launched thermometer words: [6:0] LSB, [13:7] MSB
    output real         y_re, y_im,
    output logic        cyc
);
  localparam int KMAX = 32;     // response taps at most (the table's fit uses 12)

  // per-code phasors of each axis, index = signed unit count
  real ti_re[-63:63], ti_im[-63:63], tq_re[-63:63], tq_im[-63:63];
  // response taps of each axis
  real hi_re[0:KMAX-1], hi_im[0:KMAX-1], hq_re[0:KMAX-1], hq_im[0:KMAX-1];
  // the axes' phasors of the last KMAX cycles, [0] the newest
  real xi_re[0:KMAX-1], xi_im[0:KMAX-1], xq_re[0:KMAX-1], xq_im[0:KMAX-1];

  int ntaps;                    // taps in use (the table's, or KMAX for the ideal)
  int ui, uq;                   // the words held (signed unit counts)
  int frame_no;                 // CKR falls so far: the newest frame owns the updates

  function automatic int units(input logic s, input logic [13:0] w);
    int n;
    n = 8 * $countones(w[13:7]) + $countones(w[6:0]);
    return s ? -n : n;
  endfunction

  // ---- the table, or the ideal modulator
  initial begin : load
    int fd, n, idx, got_i, got_q, got_hi, got_hq;
    string line;
    reg [31:0] tag;             // the line's tag, as characters (Icarus scans %s into a vector)
    real a, b, p;
    bit seen_i[-63:63], seen_q[-63:63];
    for (int k = 0; k < KMAX; k++) begin
      hi_re[k] = 0.0; hi_im[k] = 0.0; hq_re[k] = 0.0; hq_im[k] = 0.0;
      xi_re[k] = 0.0; xi_im[k] = 0.0; xq_re[k] = 0.0; xq_im[k] = 0.0;
    end
    if (TABLE == "") begin
      // ideal: T_I(u) = G u, T_Q(u) = j G u; h[k] = (1 - p) p^k, p = exp(-TC / tau),
      // truncated at KMAX taps and scaled to sum to 1
      p = $exp(-TC_PS / (TAU_NS * 1000.0));
      for (int c = -63; c <= 63; c++) begin
        ti_re[c] = G_IDEAL * c; ti_im[c] = 0.0;
        tq_re[c] = 0.0;         tq_im[c] = G_IDEAL * c;
      end
      for (int k = 0; k < KMAX; k++) begin
        hi_re[k] = (1.0 - p) * (p ** k) / (1.0 - p ** KMAX);
        hq_re[k] = hi_re[k];
      end
      ntaps = KMAX;
    end else begin
      fd = $fopen(TABLE, "r");
      if (fd == 0) $fatal(1, "vetiq_model: cannot open table %s", TABLE);
      got_i = 0; got_q = 0; got_hi = 0; got_hq = 0; ntaps = 0;
      for (int c = -63; c <= 63; c++) begin seen_i[c] = 0; seen_q[c] = 0; end
      while (!$feof(fd)) begin
        line = "";
        n = $fgets(line, fd);
        if (n > 0 && line.len() > 1 && line.substr(0, 0) != "#") begin
          n = $sscanf(line, "%s %d %f %f", tag, idx, a, b);
          if (n != 4) $fatal(1, "vetiq_model: %s: unreadable line: %s", TABLE, line);
          if ((tag == "I" || tag == "Q") && (idx < -63 || idx > 63))
            $fatal(1, "vetiq_model: %s: code %0d out of range", TABLE, idx);
          if ((tag == "HI" || tag == "HQ") && (idx < 0 || idx >= KMAX))
            $fatal(1, "vetiq_model: %s: tap %0d out of range", TABLE, idx);
          case (tag)
            "I":  begin ti_re[idx] = a; ti_im[idx] = b; if (!seen_i[idx]) got_i++; seen_i[idx] = 1; end
            "Q":  begin tq_re[idx] = a; tq_im[idx] = b; if (!seen_q[idx]) got_q++; seen_q[idx] = 1; end
            "HI": begin hi_re[idx] = a; hi_im[idx] = b; got_hi++; if (idx >= ntaps) ntaps = idx + 1; end
            "HQ": begin hq_re[idx] = a; hq_im[idx] = b; got_hq++; if (idx >= ntaps) ntaps = idx + 1; end
            default: $fatal(1, "vetiq_model: %s: unknown line tag %s", TABLE, tag);
          endcase
        end
      end
      $fclose(fd);
      if (got_i != 127 || got_q != 127 || got_hi < 1 || got_hq < 1)
        $fatal(1, "vetiq_model: %s holds %0d I codes, %0d Q codes, %0d and %0d taps (needs 127, 127, >= 1, >= 1)",
               TABLE, got_i, got_q, got_hi, got_hq);
    end
  end

  // ---- one carrier cycle: the held words' phasors through the network's response
  task automatic cycle_update();
    real sr, si_;
    for (int k = ntaps - 1; k > 0; k--) begin
      xi_re[k] = xi_re[k-1]; xi_im[k] = xi_im[k-1];
      xq_re[k] = xq_re[k-1]; xq_im[k] = xq_im[k-1];
    end
    xi_re[0] = ti_re[ui]; xi_im[0] = ti_im[ui];
    xq_re[0] = tq_re[uq]; xq_im[0] = tq_im[uq];
    sr = 0.0; si_ = 0.0;
    for (int k = 0; k < ntaps; k++) begin
      sr  += hi_re[k] * xi_re[k] - hi_im[k] * xi_im[k] + hq_re[k] * xq_re[k] - hq_im[k] * xq_im[k];
      si_ += hi_re[k] * xi_im[k] + hi_im[k] * xi_re[k] + hq_re[k] * xq_im[k] + hq_im[k] * xq_re[k];
    end
    y_re = sr;
    y_im = si_;
    cyc = ~cyc;
  endtask

  // the carrier cycles of one frame, and the decay after the last frame
  task automatic frame_cycles(input int mine);
    for (int k = 0; k < 8 + ntaps; k++) begin
      #(k == 0 ? TC_PS / 2.0 : TC_PS);
      if (k >= 8 && frame_no != mine) return;   // a newer frame updates from here on
      cycle_update();
    end
  endtask

  initial begin
    y_re = 0.0; y_im = 0.0; cyc = 1'b0;
    ui = 0; uq = 0; frame_no = 0;
  end

  // words taken at CKR's falling edge, zero while EN = 0
  always @(negedge ckr) begin
    ui = en ? units(si, iw) : 0;
    uq = en ? units(sq, qw) : 0;
    frame_no = frame_no + 1;
    fork
      frame_cycles(frame_no);
    join_none
  end

  // EN = 0 clears the store at once
  always @(negedge en) begin
    ui = 0;
    uq = 0;
  end

endmodule
