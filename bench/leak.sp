* VETIQ bench leak: the carrier at code zero relative to the I-only full-scale carrier
* (I = +63, Q = 0), in one run. The words come through kit buffer cells, as static
* words: code zero from the start; at 23.3 ns, about 1.6 ns after CKR's second rise
* (where the logic launches a word), they step to I-only, which sgen loads after
* CKR's next fall. Each carrier phasor is taken over 4 carrier cycles: those before
* that fall, and those from 4 cycles after it. meas/post.py checks that the change
* lies where the logic would launch it (0.3 to 6.9 ns after a CKR rise), reading the
* step's time from VION below.
.include bench/harness.spice

VDDC vddc 0 {vdd}
VENS ens 0 PWL(0 0 2n 0 2.1n {vdd})
xenb ens 0 0 vddd vddd en sky130_fd_sc_hd__buf_2
* ion: I bits on after 23.3 ns; the Q bits stay off
VION ion 0 PWL(0 0 23.3n 0 23.4n {vdd})

xwi vddd 0 0 ion ion ion ion ion ion ion ion ion ion ion ion ion ion
+ si iw0 iw1 iw2 iw3 iw4 iw5 iw6 iw7 iw8 iw9 iw10 iw11 iw12 iw13 vetiq_axis_words
xwq vddd 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ sq qw0 qw1 qw2 qw3 qw4 qw5 qw6 qw7 qw8 qw9 qw10 qw11 qw12 qw13 vetiq_axis_words

xcore vdd vddc 0 clkin vcas en ckr t_lo t_lo t_lo t_hi rfp rfn si sq
+ iw0 iw1 iw2 iw3 iw4 iw5 iw6 iw7 iw8 iw9 iw10 iw11 iw12 iw13
+ qw0 qw1 qw2 qw3 qw4 qw5 qw6 qw7 qw8 qw9 qw10 qw11 qw12 qw13 vetiq_core

.control
set num_threads=1
save v(out) v(ckr)
tran 10p 51n
wrdata leak.txt v(out) v(ckr)
.endc
.end
