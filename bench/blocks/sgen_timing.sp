* VETIQ block bench sgen_timing: sgen between the real clkbuf and div4 and the real array
*
* Run by scripts/sgen_margins.py through scripts/blockbench.py (model header of the
* corner; {vdd} is VDD and VDDD, {vddc} the clock-path supply). What it holds:
*  - CLKIN: 1735.68 MHz sine, 0.4 V amplitude open circuit, behind 50 ohms, into
*    vetiq_clkbuf; vetiq_div4 and vetiq_sgen on CK as in vetiq_core, with vetiq_core's
*    wire estimates between the blocks (copied below). sgen has its own VDDC source
*    (same voltage) so that its power is its own.
*  - the array (ip/vetiq_array.spice) on the pulse and data lines, VCAS from
*    bench/bias.spice, drains to VDD through 2 x 50 ohms.
*  - words: the logic's launch modelled by kit flip-flops (sky130_fd_sc_hd dfxtp_1)
*    clocked by CKR, each bit then through a kit buffer (buf_2) into sgen: the codes,
*    set mid-frame by the sources, launch on CKR's rising edges. Both axes step
*    0 -> +63 -> -9 -> +5 (sign changes + to - and - to +); six flip-flops hold the
*    six distinct bit sequences (sign; MSB0; MSB1-6; LSB0; LSB1-4; LSB5-6).
*  - EN through a kit buffer: rises at 2 ns, falls at 72 ns, rises again at 76 ns.
*  - VDDC = vddc + dv + rip sin(2 pi 27.12 MHz t): dv and rip are 0 unless the
*    script sets them (delay slope against VDDC).
* dv and rip: set by the script (--set dv=... --set rip=...)
.include $ROOT/bench/bias.spice
.include $ROOT/build/rtl/hd_cells.spice
.include $ROOT/bench/words.spice
.include $ROOT/ip/vetiq_clkbuf.spice
.include $ROOT/ip/vetiq_div4.spice
.include $ROOT/ip/vetiq_sgen.spice
.include $ROOT/ip/vetiq_array.spice

VRF   vdd   0 {vdd}
VDDD  vddd  0 {vdd}
VBIAS vddb  0 {vdd}
VDDC  vddc  0 SIN({vddc+dv} {rip} 27.12e6)
VDDS  vdds  0 SIN({vddc+dv} {rip} 27.12e6)
VCLK  clksrc 0 SIN(0 0.4 1735.68e6)
RCLK  clksrc clkin 50
xbias vddb 0 vcas vetiq_bias
RDP vdd rfp 50
RDN vdd rfn 50

VENS ens 0 PWL(0 0 2n 0 2.1n {vdd} 72n {vdd} 72.1n 0 76n 0 76.1n {vdd})
xenb ens 0 0 vddd vddd en sky130_fd_sc_hd__buf_2

* ---- the analog core, as vetiq_core wires it (sgen on its own source vdds)
xclkbuf vddc 0 clkin ck vetiq_clkbuf
xdiv4 vddc 0 ck en p0 p90 p180 p270 ckr vetiq_div4
xsgen vdds 0 ck en p0 p90 p180 p270 ckr si sq
+ iw0 iw1 iw2 iw3 iw4 iw5 iw6 iw7 iw8 iw9 iw10 iw11 iw12 iw13
+ qw0 qw1 qw2 qw3 qw4 qw5 qw6 qw7 qw8 qw9 qw10 qw11 qw12 qw13
+ ip in qp qn im0 im1 im2 im3 im4 im5 im6 il0 il1 il2 il3 il4 il5 il6
+ qm0 qm1 qm2 qm3 qm4 qm5 qm6 ql0 ql1 ql2 ql3 ql4 ql5 ql6 vetiq_sgen
xarray 0 vcas ip in qp qn im0 im1 im2 im3 im4 im5 im6 il0 il1 il2 il3 il4 il5 il6
+ qm0 qm1 qm2 qm3 qm4 qm5 qm6 ql0 ql1 ql2 ql3 ql4 ql5 ql6 rfp rfn vetiq_array
* vetiq_core's wire estimates between blocks (copied from ip/vetiq_core.spice)
Cw_ck   ck   0 30f
Cw_p0   p0   0 8f
Cw_p90  p90  0 8f
Cw_p180 p180 0 8f
Cw_p270 p270 0 8f
Cw_ckr  ckr  0 20f
Cw_ip   ip   0 150f
Cw_in   in   0 150f
Cw_qp   qp   0 150f
Cw_qn   qn   0 150f
Cw_rfp  rfp  0 100f
Cw_rfn  rfn  0 100f
Cw_im0 im0 0 60f
Cw_im1 im1 0 60f
Cw_im2 im2 0 60f
Cw_im3 im3 0 60f
Cw_im4 im4 0 60f
Cw_im5 im5 0 60f
Cw_im6 im6 0 60f
Cw_qm0 qm0 0 60f
Cw_qm1 qm1 0 60f
Cw_qm2 qm2 0 60f
Cw_qm3 qm3 0 60f
Cw_qm4 qm4 0 60f
Cw_qm5 qm5 0 60f
Cw_qm6 qm6 0 60f
Cw_il0 il0 0 20f
Cw_il1 il1 0 20f
Cw_il2 il2 0 20f
Cw_il3 il3 0 20f
Cw_il4 il4 0 20f
Cw_il5 il5 0 20f
Cw_il6 il6 0 20f
Cw_ql0 ql0 0 20f
Cw_ql1 ql1 0 20f
Cw_ql2 ql2 0 20f
Cw_ql3 ql3 0 20f
Cw_ql4 ql4 0 20f
Cw_ql5 ql5 0 20f
Cw_ql6 ql6 0 20f

* ---- words: launch #1 (first CKR rise after EN) code 0, #2 +63, #3 -9, #4 and
* later +5 (the sources step at 12, 31 and 49 ns, mid-frame at every corner)
* sign: 0 0 1 0
VS0 s0 0 PWL(0 0 31n 0 31.1n {vdd} 49n {vdd} 49.1n 0)
* MSB0 (weight 8): 0 1 1 0
VS1 s1 0 PWL(0 0 12n 0 12.1n {vdd} 49n {vdd} 49.1n 0)
* MSB1-6: 0 1 0 0
VS2 s2 0 PWL(0 0 12n 0 12.1n {vdd} 31n {vdd} 31.1n 0)
* LSB0: 0 1 1 1
VS3 s3 0 PWL(0 0 12n 0 12.1n {vdd})
* LSB1-4: 0 1 0 1
VS4 s4 0 PWL(0 0 12n 0 12.1n {vdd} 31n {vdd} 31.1n 0 49n 0 49.1n {vdd})
* LSB5-6: 0 1 0 0 (as MSB1-6, its own flip-flop)
VS5 s5 0 PWL(0 0 12n 0 12.1n {vdd} 31n {vdd} 31.1n 0)
xr0 ckr s0 0 0 vddd vddd l0 sky130_fd_sc_hd__dfxtp_1
xr1 ckr s1 0 0 vddd vddd l1 sky130_fd_sc_hd__dfxtp_1
xr2 ckr s2 0 0 vddd vddd l2 sky130_fd_sc_hd__dfxtp_1
xr3 ckr s3 0 0 vddd vddd l3 sky130_fd_sc_hd__dfxtp_1
xr4 ckr s4 0 0 vddd vddd l4 sky130_fd_sc_hd__dfxtp_1
xr5 ckr s5 0 0 vddd vddd l5 sky130_fd_sc_hd__dfxtp_1
* A0..A6 LSB thermometer, A7..A13 MSB thermometer
xwi vddd 0 l0 l3 l4 l4 l4 l4 l5 l5 l1 l2 l2 l2 l2 l2 l2
+ si iw0 iw1 iw2 iw3 iw4 iw5 iw6 iw7 iw8 iw9 iw10 iw11 iw12 iw13 vetiq_axis_words
xwq vddd 0 l0 l3 l4 l4 l4 l4 l5 l5 l1 l2 l2 l2 l2 l2 l2
+ sq qw0 qw1 qw2 qw3 qw4 qw5 qw6 qw7 qw8 qw9 qw10 qw11 qw12 qw13 vetiq_axis_words

.control
set num_threads=1
save v(ck) v(p0) v(p90) v(p180) v(p270) v(ckr) v(en) v(si) v(sq) v(iw0) v(iw7) v(qw0) v(qw7)
+ v(ip) v(in) v(qp) v(qn)
+ v(im0) v(im1) v(im2) v(im3) v(im4) v(im5) v(im6) v(il0) v(il1) v(il2) v(il3) v(il4) v(il5) v(il6)
+ v(qm0) v(qm1) v(qm2) v(qm3) v(qm4) v(qm5) v(qm6) v(ql0) v(ql1) v(ql2) v(ql3) v(ql4) v(ql5) v(ql6)
+ v(xsgen.sd) v(xsgen.rs) v(xsgen.s1) v(xsgen.s2) v(xsgen.r0) v(xsgen.r1) v(xsgen.r2) v(xsgen.r3)
+ v(xsgen.li) v(xsgen.lq) v(xsgen.w) v(xsgen.vddf) v(xsgen.vddl) v(xsgen.sis) v(xsgen.sin) v(xsgen.sqs) v(xsgen.sqn)
+ v(xsgen.ipb) v(xsgen.inb) v(xsgen.qpb) v(xsgen.qnb) v(vdds) i(vdds)
tran 10p 92n
wrdata sgen_timing.txt v(ck) v(p0) v(p90) v(p180) v(p270) v(ckr) v(en) v(si) v(sq) v(iw0) v(iw7) v(qw0) v(qw7)
+ v(ip) v(in) v(qp) v(qn)
+ v(im0) v(im1) v(im2) v(im3) v(im4) v(im5) v(im6) v(il0) v(il1) v(il2) v(il3) v(il4) v(il5) v(il6)
+ v(qm0) v(qm1) v(qm2) v(qm3) v(qm4) v(qm5) v(qm6) v(ql0) v(ql1) v(ql2) v(ql3) v(ql4) v(ql5) v(ql6)
+ v(xsgen.sd) v(xsgen.rs) v(xsgen.s1) v(xsgen.s2) v(xsgen.r0) v(xsgen.r1) v(xsgen.r2) v(xsgen.r3)
+ v(xsgen.li) v(xsgen.lq) v(xsgen.w) v(xsgen.vddf) v(xsgen.vddl) v(xsgen.sis) v(xsgen.sin) v(xsgen.sqs) v(xsgen.sqn)
+ v(xsgen.ipb) v(xsgen.inb) v(xsgen.qpb) v(xsgen.qnb) v(vdds) i(vdds)
.endc
.end
