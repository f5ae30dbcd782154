* VETIQ bench phase: the phase of the Q-only full-scale output (Q = +63, I = 0) minus
* that of the I-only one (I = +63, Q = 0), in one run. The words come through kit
* buffer cells, as static words: I-only from the start; at 41.50 ns, about 1.6 ns
* after CKR's third rise (where the logic launches a word), they step to Q-only,
* which sgen loads after CKR's next fall. Each phasor is taken over 4 carrier cycles:
* those before that fall, and those from 8 cycles after it; both are referred to t = 0
* of the CLKIN source, so arg(Q/I) is the I/Q phase.
* The figure is that of a transmission's steady state, so the clock path's local
* supplies start at their running level: clkbuf's (bench/clock_running.spice), as in
* use, where the clock runs before EN, and sgen's (bench/sgen_running.spice), which in
* use settle in the first tens of ns after EN. Against the same circuit with only
* clkbuf's started so and the step after CKR's fifth rise (116 ns), iq_phase moved by
* -0.039 (tt), -0.038 (ss_cold), -0.150 (ss_hot) and -0.002 deg (ff_cold), and the run
* is 77.5 ns long (runs outside CI, schematic with the drawn array; VETIQ design notes,
* sgen's local supplies started at their running level).
* meas/post.py reads the step's time from VION below, checks that it lies where the
* logic would launch it (0.3 ns to 3 carrier cycles after a CKR rise), and gives no
* figure unless both carriers are present and within 1 dB of each other (R-7).
.include bench/harness.spice
.include bench/clock_running.spice
.include bench/sgen_running.spice

VDDC vddc 0 {vdd}
VENS ens 0 PWL(0 0 2n 0 2.1n {vdd})
xenb ens 0 0 vddd vddd en sky130_fd_sc_hd__buf_2
* ion: I bits on until 41.50 ns; qon: Q bits on after it
VION ion 0 PWL(0 {vdd} 41.50n {vdd} 41.60n 0)
VQON qon 0 PWL(0 0 41.50n 0 41.60n {vdd})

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
* 15 ps step cap: iq_phase 89.610 against 89.601 deg at 10 ps (tt, signoff sim, this
* deck), in 235 s against 311 (VETIQ design notes, run time)
tran 15p 77.5n
wrdata phase.txt v(out) v(ckr)
.endc
.end
