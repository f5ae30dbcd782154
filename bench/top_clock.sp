* VETIQ bench top, first step: when this circuit's CKR first rises after EN, at the
* corner. The same circuit, supplies and EN as bench/top.sp, with code zero on the
* words (the words do not load before CKR's first fall), run until CKR has risen once.
* scripts/top_bench.py reads the first rise (VDDC / 2) and clocks the logic's Icarus
* run with it, one rise every frame after it; meas/post.py checks the top run's own
* CKR against the word changes that this gave.
.include bench/harness.spice

VDDC vddc 0 {vdd}
VENS ens 0 PWL(0 0 0.5n 0 0.6n {vdd} 1n {vdd} 1.1n 0 2n 0 2.1n {vdd})
xenb ens 0 0 vddd vddd en sky130_fd_sc_hd__buf_2

xwi vddd 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ si iw0 iw1 iw2 iw3 iw4 iw5 iw6 iw7 iw8 iw9 iw10 iw11 iw12 iw13 vetiq_axis_words
xwq vddd 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ sq qw0 qw1 qw2 qw3 qw4 qw5 qw6 qw7 qw8 qw9 qw10 qw11 qw12 qw13 vetiq_axis_words

xcore vdd vddc 0 clkin vcas en ckr t_lo t_lo t_lo t_hi rfp rfn si sq
+ iw0 iw1 iw2 iw3 iw4 iw5 iw6 iw7 iw8 iw9 iw10 iw11 iw12 iw13
+ qw0 qw1 qw2 qw3 qw4 qw5 qw6 qw7 qw8 qw9 qw10 qw11 qw12 qw13 vetiq_core

.control
set num_threads=1
save v(ckr)
tran 10p 6n
wrdata top_clock.txt v(ckr)
.endc
.end
