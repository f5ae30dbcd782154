* VETIQ bench top: the whole circuit on transistors with its logic, every analog block
* as transistors. The logic (the baseband source, bench/top_source.sv, and the encoder's
* RTL, rtl/vetiq_enc.sv, clocked by CKR; codes in bench/top_symbols.mem) runs in Icarus
* first, clocked at the times this circuit's CKR rises (a short run of this deck,
* bench/top_clock.sp); its words reach sgen through kit buffer cells, launched with the
* routed logic's delay at the slow Liberty corner (scripts/top_bench.py runs the three
* steps; meas/post.py checks every word change against this run's own CKR).
* Sequence (one line of the codes file a frame of 8 carrier cycles): 1 frame of zero,
* then 12 frames, one code each: 64-QAM points and codes with unequal MSB and LSB cell
* counts on both sides of the segment boundaries, with sign changes on both axes
* (scripts/make_symbols.py); the run ends about 3 ns after the burst's last frame at tt.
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

* logic: the launched words of the baseband source and the encoder's RTL, simulated in
* Icarus before this run (bench/top_words.sv, scripts/top_bench.py) with CKR's edges
* at the times that this circuit gives them (bench/top_clock.sp), each word launched
* with the routed logic's slow-corner delay; PWL sources of 60 ps edges, VDDD high,
* into kit buffer cells (a_si, a_sq, a_iw*, a_qw*)
.include top_words.spice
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
* 20 ps step cap: against 10 ps, evm_db -33.17 against -33.05 dB (0.12 dB) and no
* swap glitch either way, in 775 s of transient against 1,221 s (tt, signoff sim, this
* deck; VETIQ design notes, the top bench's run time)
tran 20p 296n
rusage all
wrdata top.txt v(out) v(refout) v(ckr) v(xcore.ip) v(xcore.in) v(xcore.qp) v(xcore.qn) v(refip)
.endc
.end
