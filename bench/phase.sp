* VETIQ bench phase: the phase of the Q-only full-scale output (Q = +63, I = 0) minus
* that of the I-only one (I = +63, Q = 0), in one run. The words come through kit
* buffer cells, as static words: I-only from the start; at 115.25 ns, about 1.6 ns
* after CKR's seventh rise (where the logic launches a word), they step to Q-only,
* which sgen loads after CKR's next fall. Each phasor is taken over 4 carrier cycles:
* those before that fall, and those from 8 cycles after it; both are referred to t = 0
* of the CLKIN source, so arg(Q/I) is the I/Q phase. The step waits for the local
* supply filters of clkbuf and sgen (time constants 20 to 33 ns) to settle from the
* operating point: while they settle the carrier's phase drifts (3.5 deg over the
* first 37 ns block at ss_cold, 0.7 over the next, 0.2 over the third; bench ripple's
* run), which the two windows, 27 ns apart, would read as I/Q phase (VETIQ design
* notes, ripple attempt 3).
* meas/post.py checks that the change lies where the logic would launch it (0.3 to 6.9
* ns after a CKR rise), and gives no figure unless both carriers are present and
* within 1 dB of each other (R-7).
.include bench/harness.spice

VDDC vddc 0 {vdd}
VENS ens 0 PWL(0 0 2n 0 2.1n {vdd})
xenb ens 0 0 vddd vddd en sky130_fd_sc_hd__buf_2
* ion: I bits on until 115.25 ns; qon: Q bits on after it
VION ion 0 PWL(0 {vdd} 115.25n {vdd} 115.35n 0)
VQON qon 0 PWL(0 0 115.25n 0 115.35n {vdd})

xwi vddd 0 0 ion ion ion ion ion ion ion ion ion ion ion ion ion ion
+ si iw0 iw1 iw2 iw3 iw4 iw5 iw6 iw7 iw8 iw9 iw10 iw11 iw12 iw13 vetiq_axis_words
xwq vddd 0 0 qon qon qon qon qon qon qon qon qon qon qon qon qon qon
+ sq qw0 qw1 qw2 qw3 qw4 qw5 qw6 qw7 qw8 qw9 qw10 qw11 qw12 qw13 vetiq_axis_words

xcore vdd vddc 0 clkin vcas en ckr t_lo t_lo t_lo t_hi rfp rfn si sq
+ iw0 iw1 iw2 iw3 iw4 iw5 iw6 iw7 iw8 iw9 iw10 iw11 iw12 iw13
+ qw0 qw1 qw2 qw3 qw4 qw5 qw6 qw7 qw8 qw9 qw10 qw11 qw12 qw13 vetiq_core

.control
set num_threads=1
save v(out) v(ckr)
tran 10p 153n
wrdata phase.txt v(out) v(ckr)
.endc
.end
