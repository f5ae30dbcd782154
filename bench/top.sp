* VETIQ bench top: the whole circuit on transistors with its logic, every analog block
* as transistors, the encoder's RTL by d_cosim (Verilator) behind a baseband source
* clocked by CKR (bench/top_vl.v, top_source.sv; codes in bench/top_symbols.mem). The encoder's
* outputs leave with the launch delay of the synthesised logic at the slow Liberty
* corner and reach sgen through kit buffer cells.
* Sequence (one line of the codes file a frame of 8 carrier cycles): 1 frame of zero,
* then 6 64-QAM symbols held 2 frames each with sign changes on both axes; the run ends
* about 3 ns after the burst's last frame at tt.
* The reference modulator (bench/reference.spice: ideal pulses and unit currents behind
* its own comb, balun and 50 ohms) runs the same codes at ideal times in the same deck.
* Figures (meas/post.py top): evm_db, every carrier cycle of the burst, the first after
* each load included, against the same cycle of the reference, one complex gain fitted;
* swap_glitches, pulses on the four clock lines that are not one CK period wide once a
* carrier cycle on each axis, counted at VDDC / 2 and at 0.3 VDDC.
.include bench/harness.spice
.include bench/reference.spice

VDDC vddc 0 {vdd}
VENS ens 0 PWL(0 0 0.5n 0 0.6n {vdd} 1n {vdd} 1.1n 0 2n 0 2.1n {vdd})
xenb ens 0 0 vddd vddd en sky130_fd_sc_hd__buf_2

* logic: baseband source and encoder (d_cosim, Verilator model build/rtl/top_vl.so)
.model adc_b adc_bridge in_low=0.89 in_high=0.91 rise_delay=1p fall_delay=1p
.model dac_b dac_bridge out_low=0 out_high={vdd} t_rise=60p t_fall=60p
.model enc_rtl d_cosim simulation="$ROOT/build/rtl/top_vl.so" delay=1p
aad [ckr en] [d_ckr d_en] adc_b
aenc [d_ckr d_en] [d_si d_sq d_iw13 d_iw12 d_iw11 d_iw10 d_iw9 d_iw8 d_iw7 d_iw6 d_iw5
+ d_iw4 d_iw3 d_iw2 d_iw1 d_iw0 d_qw13 d_qw12 d_qw11 d_qw10 d_qw9 d_qw8 d_qw7 d_qw6 d_qw5
+ d_qw4 d_qw3 d_qw2 d_qw1 d_qw0] enc_rtl
ada [d_si d_sq d_iw0 d_iw1 d_iw2 d_iw3 d_iw4 d_iw5 d_iw6 d_iw7 d_iw8 d_iw9 d_iw10 d_iw11
+ d_iw12 d_iw13 d_qw0 d_qw1 d_qw2 d_qw3 d_qw4 d_qw5 d_qw6 d_qw7 d_qw8 d_qw9 d_qw10 d_qw11
+ d_qw12 d_qw13] [a_si a_sq a_iw0 a_iw1 a_iw2 a_iw3 a_iw4 a_iw5 a_iw6 a_iw7 a_iw8 a_iw9
+ a_iw10 a_iw11 a_iw12 a_iw13 a_qw0 a_qw1 a_qw2 a_qw3 a_qw4 a_qw5 a_qw6 a_qw7 a_qw8 a_qw9
+ a_qw10 a_qw11 a_qw12 a_qw13] dac_b
xwi vddd 0 a_si a_iw0 a_iw1 a_iw2 a_iw3 a_iw4 a_iw5 a_iw6 a_iw7 a_iw8 a_iw9 a_iw10 a_iw11
+ a_iw12 a_iw13 si iw0 iw1 iw2 iw3 iw4 iw5 iw6 iw7 iw8 iw9 iw10 iw11 iw12 iw13 vetiq_axis_words
xwq vddd 0 a_sq a_qw0 a_qw1 a_qw2 a_qw3 a_qw4 a_qw5 a_qw6 a_qw7 a_qw8 a_qw9 a_qw10 a_qw11
+ a_qw12 a_qw13 sq qw0 qw1 qw2 qw3 qw4 qw5 qw6 qw7 qw8 qw9 qw10 qw11 qw12 qw13 vetiq_axis_words

xcore vdd vddc 0 clkin vcas en ckr t_lo t_lo t_lo t_hi rfp rfn si sq
+ iw0 iw1 iw2 iw3 iw4 iw5 iw6 iw7 iw8 iw9 iw10 iw11 iw12 iw13
+ qw0 qw1 qw2 qw3 qw4 qw5 qw6 qw7 qw8 qw9 qw10 qw11 qw12 qw13 vetiq_core

.control
set num_threads=1
save v(out) v(refout) v(ckr) v(xcore.ip) v(xcore.in) v(xcore.qp) v(xcore.qn) v(refip)
tran 10p 296n
wrdata top.txt v(out) v(refout) v(ckr) v(xcore.ip) v(xcore.in) v(xcore.qp) v(xcore.qn) v(refip)
.endc
.end
