* VETIQ bench ripple: sidebands from a 30 mV, 27.12 MHz ripple on VDDC at I = Q = +32.
* Static words (sign 0; MSB thermometer 1111000, LSB 0000000: magnitude 32) through kit
* buffer cells. VDDC = vdd + 30 mV sin(2 pi 27.12 MHz t). The larger of the sidebands at
* fc +/- 27.12 MHz relative to the carrier, over two ripple periods (73.75 ns, 32
* carrier cycles) ending at 120 ns, from 46 ns. The figure is that of a transmission's
* steady state, so the clock path's local supplies start at their running level:
* clkbuf's (bench/clock_running.spice), as in use, where the clock runs before EN, and
* sgen's (bench/sgen_running.spice), which in use settle in the first tens of ns
* after EN; the words load near 13 ns. Against the same circuit with only clkbuf's
* started so and a window ending at 150 ns: -43.36 against -43.53 dBc (tt) and -36.28
* against -36.53 (ss_cold), 0.17 and 0.25 dB toward the limit (signoff sim, extracted
* array; VETIQ design notes, sgen's local supplies started at their running level). At
* ss_cold the window's position alone moved the figure between -36.43 and -36.75 dBc
* for windows ending at 130 to 201 ns (third-cut sgen, 150 ns deck).
.include bench/harness.spice
.include bench/clock_running.spice
.include bench/sgen_running.spice

VDDC vddc 0 SIN({vdd} 0.03 27.12e6)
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
save v(out)
tran 10p 120n
wrdata ripple.txt v(out)
.endc
.end
