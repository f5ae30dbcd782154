* VETIQ bench phase: the phase of the Q-only full-scale output (Q = +63, I = 0) minus
* that of the I-only one (I = +63, Q = 0), in one run. The words come through kit
* buffer cells, as static words: I-only from the start; at 78.37 ns, about 1.6 ns
* after CKR's fifth rise (where the logic launches a word), they step to Q-only,
* which sgen loads after CKR's next fall. Each phasor is taken over 4 carrier cycles:
* those before that fall, and those from 8 cycles after it; both are referred to t = 0
* of the CLKIN source, so arg(Q/I) is the I/Q phase.
* The clock path starts at its running level (bench/clock_running.spice), as in use,
* where the clock runs before EN. sgen's local supplies then settle after EN (time
* constants about 20 ns), and the carrier's phase with them: the I-only carrier's
* phase moves 0.05 deg (tt) and 0.10 deg (ss_cold) between this deck's two window
* positions, 0.09 and 0.20 deg for a step after the fourth rise (bench phase's runs
* with the step after the seventh rise, schematic with the drawn array, third-cut
* sgen; without the clock path's initial levels 0.33 deg at ss_cold; VETIQ design
* notes, the clock path started at its running level).
* meas/post.py reads the step's time from VION below, checks that it lies where the
* logic would launch it (0.3 ns to 3 carrier cycles after a CKR rise), and gives no
* figure unless both carriers are present and within 1 dB of each other (R-7).
.include bench/harness.spice
.include bench/clock_running.spice

VDDC vddc 0 {vdd}
VENS ens 0 PWL(0 0 2n 0 2.1n {vdd})
xenb ens 0 0 vddd vddd en sky130_fd_sc_hd__buf_2
* ion: I bits on until 78.37 ns; qon: Q bits on after it
VION ion 0 PWL(0 {vdd} 78.37n {vdd} 78.47n 0)
VQON qon 0 PWL(0 0 78.37n 0 78.47n {vdd})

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
tran 10p 116n
wrdata phase.txt v(out) v(ckr)
.endc
.end
