* VETIQ bench scoring: the top bench's EVM scoring applied to a modulator with no error
* (second review of the plan, case 1; first-circuit review, R-1). No IP block is
* simulated here. The modulator under test: ideal 25 % pulses (0 to 1 V, 50 ps edges)
* and ideal unit currents (0.35 mA; I = IP - IN, Q = QP - QN; the sign exchanges the
* pulses), 0.86 pF a side for the array's drain capacitance, then the comb at its tt
* code, the balun and 50 ohms, as in every bench. Its codes come from the top bench's
* baseband source and encoder (d_cosim, Verilator), clocked by an ideal CKR, launched
* with the synthesised logic's slow-corner delay (build/rtl/launch_delay.spice), and
* loaded through ideal delay lines in each axis's idle quarter as sgen loads them, the
* Q code in the middle of the IP slot that starts 5 carrier cycles after CKR's
* launching edge and the I code in the middle of the QN slot after it. Its pulses run 2 ns ahead of
* the reference modulator's (bench/reference.spice, the same codes at ideal times), so
* that the scoring must take a time offset as a complex gain, not as error.
* evm_db must stay far below the function rows' -26 dB, whatever the network's settling.
.include bench/harness.spice
.include bench/reference.spice
.include build/rtl/launch_delay.spice
.param tc=2.304573e-9 tck=0.576143e-9 tckr0=3n
* Sparse 1.3 here: with KLU this deck's delay lines and code model stop at about
* 150 ns (time step too small), and it is small enough not to need KLU's speed
.option sparse

* ideal frame clock (54.24 MHz) and EN, as div4 and the bench would give
VCKR ckr 0 PULSE(0 {vdd} {tckr0-25p} 50p 50p {4*tc-50p} {8*tc})
VEN en 0 PWL(0 0 0.5n 0 0.6n {vdd} 1n {vdd} 1.1n 0 2n 0 2.1n {vdd})

.model adc_b adc_bridge in_low=0.89 in_high=0.91 rise_delay=1p fall_delay=1p
.model dac_b dac_bridge out_low=0 out_high=1 t_rise=20p t_fall=20p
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
* the loads: matched ideal delay lines from the launch (CKR edge + launch delay + the
* bridge's half edge) to the middle of each axis's idle quarter
TDI ci 0 cid 0 Z0=50 TD={5*tc+1.5*tck-launch-10p}
TDQ cq 0 cqd 0 Z0=50 TD={5*tc+0.5*tck-launch-10p}
RTI cid 0 50
RTQ cqd 0 50

* ideal 25 % pulses, 0 to 1 V, 50 ps edges, IP's slot from CKR's edge (50 % at tckr0):
* IP 0-90, QN 90-180, IN 180-270, QP 270-360 deg
VPIP ip 0 PULSE(0 1 {tckr0-25p} 50p 50p {tck-50p} {tc})
VPQN pqn 0 PULSE(0 1 {tckr0+tck-25p} 50p 50p {tck-50p} {tc})
VPIN pin 0 PULSE(0 1 {tckr0+2*tck-25p} 50p 50p {tck-50p} {tc})
VPQP pqp 0 PULSE(0 1 {tckr0+3*tck-25p} 50p 50p {tck-50p} {tc})

* ideal unit currents into the drains (current sinks from RFP and RFN to VSS)
BRP rfp 0 I = 0.35e-3*(max(v(cid),0)*v(ip) + max(-v(cid),0)*v(pin) + max(v(cqd),0)*v(pqp) + max(-v(cqd),0)*v(pqn))
BRN rfn 0 I = 0.35e-3*(max(v(cid),0)*v(pin) + max(-v(cid),0)*v(ip) + max(v(cqd),0)*v(pqn) + max(-v(cqd),0)*v(pqp))
CDP rfp 0 0.86p
CDN rfn 0 0.86p
xcomb 0 vdd rfp rfn t_lo t_lo t_lo t_hi vetiq_comb

.control
set num_threads=1
save v(out) v(refout) v(ckr) v(ip) v(refip)
tran 10p 294n
wrdata scoring.txt v(out) v(refout) v(ckr) v(ip) v(refip)
.endc
.end
