* VETIQ bench leak: the carrier at code zero relative to the I-only full-scale carrier
* (I = +63, Q = 0), in one run. The words come through kit flip-flops clocked by CKR,
* as the logic launches them: code zero from the start; at 76 ns (mid-frame) the
* sources step to I-only. Each carrier phasor is taken over the 8 carrier cycles
* before the change and before the end.
.include bench/harness.spice

VDDC vddc 0 {vdd}
VENS ens 0 PWL(0 0 2n 0 2.1n {vdd})
xenb ens 0 0 vddd vddd en sky130_fd_sc_hd__buf_2
* ion: I bits on after 76 ns; the Q bits stay off
VION ion 0 PWL(0 0 76n 0 76.1n {vdd})

xwi vddd 0 ckr 0 ion ion ion ion ion ion ion ion ion ion ion ion ion ion
+ si iw0 iw1 iw2 iw3 iw4 iw5 iw6 iw7 iw8 iw9 iw10 iw11 iw12 iw13 vetiq_axis_words_reg
xwq vddd 0 ckr 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ sq qw0 qw1 qw2 qw3 qw4 qw5 qw6 qw7 qw8 qw9 qw10 qw11 qw12 qw13 vetiq_axis_words_reg

xcore vdd vddc 0 clkin vcas en ckr t_lo t_lo t_lo t_hi rfp rfn si sq
+ iw0 iw1 iw2 iw3 iw4 iw5 iw6 iw7 iw8 iw9 iw10 iw11 iw12 iw13
+ qw0 qw1 qw2 qw3 qw4 qw5 qw6 qw7 qw8 qw9 qw10 qw11 qw12 qw13 vetiq_core

.control
set num_threads=1
save v(out) v(ckr)
tran 2p 152n
wrdata leak.txt v(out) v(ckr)
.endc
.end
