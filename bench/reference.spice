* VETIQ bench reference modulator: an ideal I/Q modulator behind its own copy of the
* output network, in the same deck as the circuit it scores (architecture, Benches: the
* top bench's scoring; review of the first circuit, R-1). It is no part of the IP and
* feeds nothing of it: ideal 25 % pulses and ideal unit currents stand for sgen and the
* array, 0.86 pF a side for the array's drain capacitance, then the comb at the trim
* code of the circuit, a balun and 50 ohms like the bench's, at the same corner.
* Its codes (bench/reference_codes.spice, generated with bench/top_symbols.mem by
* scripts/make_symbols.py) step at ideal times, as sgen loads its words: frame k's Q
* code in the middle of the IP slot of cycle 8 k, its I code in the middle of the QN
* slot, so its first pulses are QN and IN, whatever the circuit does.
* Timing: IP-slot pulse of cycle n rises (50 %) at 5 ns + n TC, QN one CK period later,
* IN two, QP three (0-90, 90-180, 180-270, 270-360 deg), each one CK period wide; the
* pulses run from time zero, and carry no current until the first nonzero code.
* Needs from the deck: node vdd (the RF supply), t_lo, t_hi (trim ties), .param vdd.
* Gives: refout (the reference's 50 ohm load), refip (its IP-slot pulse, 0 to 1 V).
.include bench/reference_codes.spice
.param ref_tc=2.304573e-9 ref_tck=0.576143e-9 ref_t0=5e-9
* Each pulse is a smooth threshold of a cosine of time (about 30 ps 10-90 % edges,
* 50 % points a CK period apart), not a PULSE source: under KLU ngspice stopped the
* top bench at ss_cold and ff_cold on the PULSE sources' repeated breakpoint (time step
* too small at 7.28 ns; VETIQ design notes). Centre of slot s: t0 + (2 s + 1) tck / 2.
BREFIP refip 0 V = 0.5*(1+tanh(40*(cos(2*pi*433.92e6*(time-ref_t0-ref_tck/2)) - 0.70710678)))
BREFQN refqn 0 V = 0.5*(1+tanh(40*(cos(2*pi*433.92e6*(time-ref_t0-3*ref_tck/2)) - 0.70710678)))
BREFIN refin 0 V = 0.5*(1+tanh(40*(cos(2*pi*433.92e6*(time-ref_t0-5*ref_tck/2)) - 0.70710678)))
BREFQP refqp 0 V = 0.5*(1+tanh(40*(cos(2*pi*433.92e6*(time-ref_t0-7*ref_tck/2)) - 0.70710678)))
* unit currents (0.35 mA) sunk from the drains: a positive code draws RFP in the
* axis's P slot and RFN in its N slot; the sign exchanges the slots. Each code comes
* as its positive and negative parts (refcip, refcin, refcqp, refcqn), so the currents
* are plain products of sources
BREFP refrfp 0 I = 0.35e-3*(v(refcip)*v(refip) + v(refcin)*v(refin) + v(refcqp)*v(refqp) + v(refcqn)*v(refqn))
BREFN refrfn 0 I = 0.35e-3*(v(refcip)*v(refin) + v(refcin)*v(refip) + v(refcqp)*v(refqn) + v(refcqn)*v(refqp))
CREFP refrfp 0 0.86p
CREFN refrfn 0 0.86p
xrefcomb 0 vdd refrfp refrfn t_lo t_lo t_lo t_hi vetiq_comb
xrefbalun refrfp refrfn vdd refout 0 vetiq_balun
RREFLOAD refout 0 50
