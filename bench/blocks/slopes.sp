* VETIQ block bench slopes: each clock-path block's delay and its sensitivity to VDDC
* (DR-5, R-2, RP-4). Run by scripts/slopes.py through scripts/blockbench.py (make slopes),
* outside signoff: $ROOT is the project, {vdd} VDD and VDDD, {vddc} the clock path's
* supply; slopes.py puts the sgen netlist in place of $SGEN (ip/vetiq_sgen.spice unless
* told), so the same deck runs a reworked sgen with the same pins.
* The real blocks wired as in ip/vetiq_core.spice (its wire loads included), the array
* loaded by the replica bias's VCAS and the bench balun into 50 ohms, words static at
* I = Q = +32 (sign 0, MSB thermometer 1111000, LSB 0000000) through kit buffer cells,
* CLKIN 1735.68 MHz 0.4 V behind 50 ohms, EN rising at 2 ns through a kit buffer.
* Three transients, each written for scripts/slopes.py to measure:
*   slopes_lo.txt, slopes_hi.txt  VDDC at vddc - 20 mV and vddc + 20 mV (DC), 24 ns
*   slopes_rip.txt                 VDDC = vddc + 30 mV sin(2 pi 27.12 MHz t), 98 ns: the
*                                  ripple row's tone; the last 64 CK periods (one ripple
*                                  period) follow 60 ns of settling, so that a local
*                                  supply filter inside a block has settled
.include $ROOT/bench/bias.spice
.include $ROOT/bench/balun.spice
.include $ROOT/build/rtl/hd_cells.spice
.include $ROOT/bench/words.spice
.include $ROOT/ip/vetiq_clkbuf.spice
.include $ROOT/ip/vetiq_div4.spice
.include $SGEN
.include $ROOT/ip/vetiq_array.spice
.include $ROOT/ip/vetiq_comb.spice
.include $ROOT/ip/vetiq_core.spice

.csparam vcn={vddc}
VRF   vdd   0 {vdd}
VDDD  vddd  0 {vdd}
VBIAS vddb  0 {vdd}
* clock-path supply: DC part VDDC, ripple in series (0 V but in the ripple transient)
VDDC  vddc  vr {vddc}
VR    vr    0 SIN(0 0 27.12e6)
VCLK  clksrc 0 SIN(0 0.4 1735.68e6)
RCLK  clksrc clkin 50
xbias vddb 0 vcas vetiq_bias
xbalun rfp rfn vdd out 0 vetiq_balun
RLOAD out 0 50
* trim: T3 = 1, T2..T0 = 0 (code 8, mid-range), as in bench/harness.spice
xtie_t 0 0 vddd vddd t_hi t_lo sky130_fd_sc_hd__conb_1
VENS ens 0 PWL(0 0 2n 0 2.1n {vdd})
xenb ens 0 0 vddd vddd en sky130_fd_sc_hd__buf_2
xtie_w 0 0 vddd vddd w_hi w_lo sky130_fd_sc_hd__conb_1
xwi vddd 0 w_lo w_lo w_lo w_lo w_lo w_lo w_lo w_lo w_hi w_hi w_hi w_hi w_lo w_lo w_lo
+ si iw0 iw1 iw2 iw3 iw4 iw5 iw6 iw7 iw8 iw9 iw10 iw11 iw12 iw13 vetiq_axis_words
xwq vddd 0 w_lo w_lo w_lo w_lo w_lo w_lo w_lo w_lo w_hi w_hi w_hi w_hi w_lo w_lo w_lo
+ sq qw0 qw1 qw2 qw3 qw4 qw5 qw6 qw7 qw8 qw9 qw10 qw11 qw12 qw13 vetiq_axis_words
xcore vdd vddc 0 clkin vcas en ckr t_lo t_lo t_lo t_hi rfp rfn si sq
+ iw0 iw1 iw2 iw3 iw4 iw5 iw6 iw7 iw8 iw9 iw10 iw11 iw12 iw13
+ qw0 qw1 qw2 qw3 qw4 qw5 qw6 qw7 qw8 qw9 qw10 qw11 qw12 qw13 vetiq_core

.control
set num_threads=1
save clkin vddc xcore.ck xcore.p0 xcore.p90 xcore.p180 xcore.p270 xcore.ip xcore.in xcore.qp xcore.qn
let x = vcn - 0.02
set vlo = "$&x"
let x = vcn + 0.02
set vhi = "$&x"
let x = vcn
set vnom = "$&x"
alter VDDC dc = $vlo
tran 5p 24n
wrdata slopes_lo.txt v(clkin) v(vddc) v(xcore.ck) v(xcore.p0) v(xcore.p90) v(xcore.p180) v(xcore.p270) v(xcore.ip) v(xcore.in) v(xcore.qp) v(xcore.qn)
alter VDDC dc = $vhi
tran 5p 24n
wrdata slopes_hi.txt v(clkin) v(vddc) v(xcore.ck) v(xcore.p0) v(xcore.p90) v(xcore.p180) v(xcore.p270) v(xcore.ip) v(xcore.in) v(xcore.qp) v(xcore.qn)
alter VDDC dc = $vnom
alter @VR[sin] = [ 0 0.03 27.12e6 ]
tran 10p 98n
wrdata slopes_rip.txt v(clkin) v(vddc) v(xcore.ck) v(xcore.p0) v(xcore.p90) v(xcore.p180) v(xcore.p270) v(xcore.ip) v(xcore.in) v(xcore.qp) v(xcore.qn)
.endc
.end
