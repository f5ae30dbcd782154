* VETIQ bench scoring: the whole-circuit bench's EVM scoring applied to an ideal
* modulator behind the same output network (second review of the plan, case 1).
* No IP block is simulated here: ideal 25 % pulses and ideal current sources stand for
* the array (unit 0.35 mA; I = IP - IN, Q = QP - QN; the sign exchanges the pulses), a
* 0.86 pF capacitor a side for the array's drain capacitance, then the real comb at its
* tt code, the balun and 50 ohms, as in every bench. The codes are the top bench's
* (the same baseband source and encoder by d_cosim, clocked by an ideal CKR), applied
* to the ideal sources 4.5 carrier cycles after the launch through ideal delay lines,
* as sgen loads them. evm_db is the top bench's figure for a modulator with no error:
* it must stay far below the -26 dB limit, whatever the network's settling.
* evm_naive_db is the reading that the case warns of: each carrier cycle against the
* codes alone (best-fit gain), the first cycle after each load left out.
.include bench/harness.spice
.param tc=2.30458e-9 tck=0.576143e-9
* Sparse 1.3 here: with KLU this deck's delay lines and code model stop at about
* 150 ns (time step too small), and it is small enough not to need KLU's speed
.option sparse

* ideal frame clock (54.24 MHz) and EN, as div4 and the bench would give
VCKR ckr 0 PULSE(0 {vdd} 10n 50p 50p {4*tc-50p} {8*tc})
VEN en 0 PWL(0 0 0.5n 0 0.6n {vdd} 1n {vdd} 1.1n 0 2n 0 2.1n {vdd})

.model adc_b adc_bridge in_low=0.89 in_high=0.91 rise_delay=1p fall_delay=1p
.model dac_b dac_bridge out_low=0 out_high=1 t_rise=60p t_fall=60p
.model enc_rtl d_cosim simulation="$ROOT/build/rtl/top_vl.so" delay=1p
aad [ckr en] [d_ckr d_en] adc_b
aenc [d_ckr d_en] [d_si d_sq d_iw13 d_iw12 d_iw11 d_iw10 d_iw9 d_iw8 d_iw7 d_iw6 d_iw5
+ d_iw4 d_iw3 d_iw2 d_iw1 d_iw0 d_qw13 d_qw12 d_qw11 d_qw10 d_qw9 d_qw8 d_qw7 d_qw6 d_qw5
+ d_qw4 d_qw3 d_qw2 d_qw1 d_qw0] enc_rtl
ada [d_si d_sq d_iw0 d_iw1 d_iw2 d_iw3 d_iw4 d_iw5 d_iw6 d_iw7 d_iw8 d_iw9 d_iw10 d_iw11
+ d_iw12 d_iw13 d_qw0 d_qw1 d_qw2 d_qw3 d_qw4 d_qw5 d_qw6 d_qw7 d_qw8 d_qw9 d_qw10 d_qw11
+ d_qw12 d_qw13] [a_si a_sq a_iw0 a_iw1 a_iw2 a_iw3 a_iw4 a_iw5 a_iw6 a_iw7 a_iw8 a_iw9
+ a_iw10 a_iw11 a_iw12 a_iw13 a_qw0 a_qw1 a_qw2 a_qw3 a_qw4 a_qw5 a_qw6 a_qw7 a_qw8 a_qw9
+ a_qw10 a_qw11 a_qw12 a_qw13] dac_b

* signed codes (in units) from sign and thermometer bits
BCI ci 0 V = (1 - 2*v(a_si)) * (v(a_iw0)+v(a_iw1)+v(a_iw2)+v(a_iw3)+v(a_iw4)+v(a_iw5)+v(a_iw6)
+ + 8*(v(a_iw7)+v(a_iw8)+v(a_iw9)+v(a_iw10)+v(a_iw11)+v(a_iw12)+v(a_iw13)))
BCQ cq 0 V = (1 - 2*v(a_sq)) * (v(a_qw0)+v(a_qw1)+v(a_qw2)+v(a_qw3)+v(a_qw4)+v(a_qw5)+v(a_qw6)
+ + 8*(v(a_qw7)+v(a_qw8)+v(a_qw9)+v(a_qw10)+v(a_qw11)+v(a_qw12)+v(a_qw13)))
* the load 4.5 carrier cycles after the launch: matched ideal delay lines
TDI ci 0 cid 0 Z0=50 TD={4.5*tc}
TDQ cq 0 cqd 0 Z0=50 TD={4.5*tc}
RTI cid 0 50
RTQ cqd 0 50

* ideal 25 % pulses, 0 to 1, 50 ps edges: IP 0-90, QN 90-180, IN 180-270, QP 270-360 deg
VPIP pip 0 PULSE(0 1 {0*tck-25p} 50p 50p {tck-50p} {tc})
VPQN pqn 0 PULSE(0 1 {1*tck-25p} 50p 50p {tck-50p} {tc})
VPIN pin 0 PULSE(0 1 {2*tck-25p} 50p 50p {tck-50p} {tc})
VPQP pqp 0 PULSE(0 1 {3*tck-25p} 50p 50p {tck-50p} {tc})

* ideal unit currents into the drains (current sinks from RFP and RFN to VSS)
BRP rfp 0 I = 0.35e-3*(max(v(cid),0)*v(pip) + max(-v(cid),0)*v(pin) + max(v(cqd),0)*v(pqp) + max(-v(cqd),0)*v(pqn))
BRN rfn 0 I = 0.35e-3*(max(v(cid),0)*v(pin) + max(-v(cid),0)*v(pip) + max(v(cqd),0)*v(pqn) + max(-v(cqd),0)*v(pqp))
CDP rfp 0 0.86p
CDN rfn 0 0.86p
xcomb 0 vdd rfp rfn t_lo t_lo t_lo t_hi vetiq_comb

.control
set num_threads=1
save v(out) v(ckr)
tran 10p 550n
wrdata scoring.txt v(out) v(ckr)
.endc
.end
