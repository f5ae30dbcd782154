* VETIQ bench scoring: the top bench's EVM scoring applied to a modulator with no error
* (second review of the plan, case 1; first-circuit review, R-1). No IP block is
* simulated here. The modulator under test: ideal 25 % pulses (0 to 1 V, 50 ps edges)
* and ideal unit currents (0.35 mA; I = IP - IN, Q = QP - QN; the sign exchanges the
* pulses), 0.86 pF a side for the array's drain capacitance, then the comb at its tt
* code, the balun and 50 ohms, as in every bench. Its codes come from the top bench's
* baseband source and encoder (their RTL in Icarus first, scripts/top_bench.py), clocked
* by an ideal CKR, launched with the routed logic's slow-corner delay
* (build/rtl/launch_delay.spice, which the delay lines below also take), and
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

* the launched words of the baseband source and the encoder's RTL, simulated in Icarus
* before this run (bench/top_words.sv, scripts/top_bench.py) with CKR rising at tckr0
* and one frame apart after it, each word launched with the routed logic's slow-corner
* delay: PWL sources from 0 to 1 V with 20 ps edges (a_si, a_sq, a_iw*, a_qw*)
.include top_words.spice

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
