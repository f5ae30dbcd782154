* VETIQ bench array_leak: carrier leakage of the drawn arrays alone (configuration vetiq_array)
* The array (its extracted netlist under signoff) with bench pulses on the four clock
* lines and static data lines, its drains into the tuned output network: the comb at
* T = 1000, the balun and 50 ohms, VCAS from the bench's replica bias. Code zero from
* the start; at T_STEP the I bits step to I = +63 (all 14 I lines high), in I's idle
* quarter (during QP's pulse), and the run goes on 16 carrier cycles. The figure
* (meas/post.py array_leak) is the carrier at code zero, over the 8 carrier cycles
* before the step, relative to the I-only carrier over the last 8 cycles.
*
* Clock lines: 25 % pulses of 433.92 MHz (T = 2.304572 ns) with 50 ps edges, from
* PULSE sources through 30 ohms (a line driver's source impedance) with 150 fF of line
* wire each (as in vetiq_core): IP 0-90 deg, QN 90-180, IN 180-270, QP 270-360. The
* pulse is 576.1 ps wide at half swing: PW = T/4 - 50 ps between the edges.
* Data lines: static bench levels through 100 ohms, with the wire loads of vetiq_core
* (60 fF an MSB line, 20 fF an LSB line); the I lines rise over 100 ps at T_STEP.
* Drains: 100 fF each of wire to the comb (as in vetiq_core).
* T_STEP = 16.875 T = 38.8897 ns (mid of the 270-360 quarter: I idle); end 16 T later,
* 75.7628 ns (the run goes to 76 ns). meas/post.py holds the same times.
.include bench/bias.spice
.include bench/balun.spice
.include ip/vetiq_comb.spice
.include ip/vetiq_array.spice

VRF   vdd  0 {vdd}
VBIAS vddb 0 {vdd}
xbias vddb 0 vcas vetiq_bias
xbalun rfp rfn vdd out 0 vetiq_balun
RLOAD out 0 50
* trim T = 1000 (T3 on), static
xcomb 0 vdd rfp rfn 0 0 0 vdd vetiq_comb
Cw_rfp rfp 0 100f
Cw_rfn rfn 0 100f

* clock lines: PULSE(V1 V2 TD TR TF PW PER) through 30 ohms, 150 fF of line wire
VKIP kip 0 PULSE(0 {vdd} 0 50p 50p 526.143p 2.304572n)
VKQN kqn 0 PULSE(0 {vdd} 0.576143n 50p 50p 526.143p 2.304572n)
VKIN kin 0 PULSE(0 {vdd} 1.152286n 50p 50p 526.143p 2.304572n)
VKQP kqp 0 PULSE(0 {vdd} 1.728429n 50p 50p 526.143p 2.304572n)
RKIP kip ip 30
RKQN kqn qn 30
RKIN kin in 30
RKQP kqp qp 30
Cw_ip ip 0 150f
Cw_qn qn 0 150f
Cw_in in 0 150f
Cw_qp qp 0 150f

* data lines: the I lines step to 1 at T_STEP, the Q lines stay 0
VION ion 0 PWL(0 0 38.8897n 0 38.9897n {vdd})
RIM0 ion im0 100
RIM1 ion im1 100
RIM2 ion im2 100
RIM3 ion im3 100
RIM4 ion im4 100
RIM5 ion im5 100
RIM6 ion im6 100
RIL0 ion il0 100
RIL1 ion il1 100
RIL2 ion il2 100
RIL3 ion il3 100
RIL4 ion il4 100
RIL5 ion il5 100
RIL6 ion il6 100
RQM0 qm0 0 100
RQM1 qm1 0 100
RQM2 qm2 0 100
RQM3 qm3 0 100
RQM4 qm4 0 100
RQM5 qm5 0 100
RQM6 qm6 0 100
RQL0 ql0 0 100
RQL1 ql1 0 100
RQL2 ql2 0 100
RQL3 ql3 0 100
RQL4 ql4 0 100
RQL5 ql5 0 100
RQL6 ql6 0 100
Cw_im0 im0 0 60f
Cw_im1 im1 0 60f
Cw_im2 im2 0 60f
Cw_im3 im3 0 60f
Cw_im4 im4 0 60f
Cw_im5 im5 0 60f
Cw_im6 im6 0 60f
Cw_il0 il0 0 20f
Cw_il1 il1 0 20f
Cw_il2 il2 0 20f
Cw_il3 il3 0 20f
Cw_il4 il4 0 20f
Cw_il5 il5 0 20f
Cw_il6 il6 0 20f
Cw_qm0 qm0 0 60f
Cw_qm1 qm1 0 60f
Cw_qm2 qm2 0 60f
Cw_qm3 qm3 0 60f
Cw_qm4 qm4 0 60f
Cw_qm5 qm5 0 60f
Cw_qm6 qm6 0 60f
Cw_ql0 ql0 0 20f
Cw_ql1 ql1 0 20f
Cw_ql2 ql2 0 20f
Cw_ql3 ql3 0 20f
Cw_ql4 ql4 0 20f
Cw_ql5 ql5 0 20f
Cw_ql6 ql6 0 20f

xarray 0 vcas ip in qp qn im0 im1 im2 im3 im4 im5 im6 il0 il1 il2 il3 il4 il5 il6
+ qm0 qm1 qm2 qm3 qm4 qm5 qm6 ql0 ql1 ql2 ql3 ql4 ql5 ql6 rfp rfn vetiq_array

.control
set num_threads=1
save v(out)
tran 10p 76n
wrdata array_leak.txt v(out)
.endc
.end
