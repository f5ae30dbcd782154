* VETIQ bench start: divider start-up after enable, and the VDD current while disabled.
* Words at full scale (I = Q = +63) through kit buffer cells throughout.
*  - EN rises at 2 ns and the circuit runs at full code; EN falls at 20 ns, and the
*    mean VDD current over 30..40 ns is disabled_vdd_ua (DR-8: EN = 0 must stop the
*    pulses and clear the words, not leave a pulse line high); the other supplies'
*    mean currents over the same window are printed beside it (disabled_vddc_ua,
*    disabled_vddd_ua, disabled_vbias_ua; CR-5: EN = 0 is not yet a power-down).
*  - EN then rises at four timings against CK: 70, 96.25, 122.5 and 148.75 CK periods
*    (T_CK = 576.143 ps), each held 10 ns. For each, the CK periods from EN's rise until
*    all four phases P0, P90, P180, P270 have risen in order, one CK period apart,
*    and go on so (to the fourth ordered rise); cycles is the worst of the four.
.include bench/harness.spice

VDDC vddc 0 {vdd}
VENS ens 0 PWL(0 0 2n 0 2.1n {vdd} 20n {vdd} 20.1n 0
+ 40.3300n 0 40.4300n {vdd} 50.3300n {vdd} 50.4300n 0
+ 55.4538n 0 55.5538n {vdd} 65.4538n {vdd} 65.5538n 0
+ 70.5775n 0 70.6775n {vdd} 80.5775n {vdd} 80.6775n 0
+ 85.7013n 0 85.8013n {vdd})
xenb ens 0 0 vddd vddd en sky130_fd_sc_hd__buf_2

xtie_w 0 0 vddd vddd w_hi w_lo sky130_fd_sc_hd__conb_1
xwi vddd 0 w_lo w_hi w_hi w_hi w_hi w_hi w_hi w_hi w_hi w_hi w_hi w_hi w_hi w_hi w_hi
+ si iw0 iw1 iw2 iw3 iw4 iw5 iw6 iw7 iw8 iw9 iw10 iw11 iw12 iw13 vetiq_axis_words
xwq vddd 0 w_lo w_hi w_hi w_hi w_hi w_hi w_hi w_hi w_hi w_hi w_hi w_hi w_hi w_hi w_hi
+ sq qw0 qw1 qw2 qw3 qw4 qw5 qw6 qw7 qw8 qw9 qw10 qw11 qw12 qw13 vetiq_axis_words

xcore vdd vddc 0 clkin vcas en ckr t_lo t_lo t_lo t_hi rfp rfn si sq
+ iw0 iw1 iw2 iw3 iw4 iw5 iw6 iw7 iw8 iw9 iw10 iw11 iw12 iw13
+ qw0 qw1 qw2 qw3 qw4 qw5 qw6 qw7 qw8 qw9 qw10 qw11 qw12 qw13 vetiq_core

.control
set num_threads=1
save v(en) v(xcore.ck) v(xcore.p0) v(xcore.p90) v(xcore.p180) v(xcore.p270) i(vrf) i(vddc) i(vddd) i(vbias)
* 20 ps step cap: the same cycles (5 at each EN timing) and disabled currents within
* 0.2 % of the 10 ps run (tt, signoff sim, this deck; VETIQ design notes, run time)
tran 20p 95.7n
wrdata start.txt v(en) v(xcore.ck) v(xcore.p0) v(xcore.p90) v(xcore.p180) v(xcore.p270) i(vrf) i(vddc) i(vddd) i(vbias)
.endc
.end
