* VETIQ bench pout: output power, supply power and thin-oxide stress at I = Q = +63.
* The encoder runs as its synthesised sky130_fd_sc_hd netlist on the kit's cell SPICE,
* clocked by CKR, with I = Q = +63 on its inputs through a tie cell, so the supply
* power counts every supply: VDD (VRF, the balun's centre tap and the comb), VDDC,
* VDDD and the replica bias (VBIAS). The figures come from the last frame
* (8 carrier cycles, 18.44 ns), after the code has reached the switches (near 69 ns)
* and the output has settled.
* thin_oxide_max_v: the largest voltage between any two terminals (gate, drain,
* source, body) of any 1.8 V device of the whole circuit (nfet_01v8, pfet_01v8 and
* their kinds: every block, the array as drawn, the logic's and the bench's kit
* cells), over the whole run; the comb's switches and the cascodes are 5 V devices.
.include bench/harness.spice
.include build/rtl/vetiq_enc_hd.spice
* bypass: the encoder's kit cells sit still between CKR edges, and their evaluation
* was about half of this deck's CPU. Against the same deck without it (tt, signoff
* sim): pout_dbm 6.897 against 6.889 dBm, pdc_mw 47.269 against 47.371 (VDDC 9.558
* against 9.705 mW), thin_oxide_max_v 2.3491 V both, 732 s against 897; but at ff_cold
* pout_dbm 7.43 against 7.553 dBm and VDDC 14.609 against 12.09 mW (the verification
* run against a signoff sim of the deck without it), and VDDC reads low at ss_hot and
* ss_cold: the split of the supply power is not to be read from this bench at ff_cold
* nor at the slow corners (VETIQ design notes, the power bench's run time: bypass).
* Not in bench leak, whose figure is a carrier near the microvolt.
.option bypass=1

VDDC vddc 0 {vdd}
* EN: a PWL step through a kit buffer (real edge and drive)
VENS ens 0 PWL(0 0 2n 0 2.1n {vdd})
xenb ens 0 0 vddd vddd en sky130_fd_sc_hd__buf_2

* I = Q = +63: magnitude bits high, signs low, through a tie cell
xtie_c 0 0 vddd vddd c_hi c_lo sky130_fd_sc_hd__conb_1
xenc vddd 0 ckr en c_hi c_hi c_hi c_hi c_hi c_hi c_lo c_hi c_hi c_hi c_hi c_hi c_hi c_lo
+ si sq iw0 iw1 iw2 iw3 iw4 iw5 iw6 iw7 iw8 iw9 iw10 iw11 iw12 iw13
+ qw0 qw1 qw2 qw3 qw4 qw5 qw6 qw7 qw8 qw9 qw10 qw11 qw12 qw13 vetiq_enc_hd

xcore vdd vddc 0 clkin vcas en ckr t_lo t_lo t_lo t_hi rfp rfn si sq
+ iw0 iw1 iw2 iw3 iw4 iw5 iw6 iw7 iw8 iw9 iw10 iw11 iw12 iw13
+ qw0 qw1 qw2 qw3 qw4 qw5 qw6 qw7 qw8 qw9 qw10 qw11 qw12 qw13 vetiq_core

.control
set num_threads=1
* thin-oxide stress: every node (save all) into a binary rawfile; meas/post.py takes
* every terminal pair of every 1.8 V device of this deck as run (meas/stress.py
* flattens run.sp to the kit's devices: the blocks, the drawn array's extraction, the
* logic's and the bench's kit cells; review of the corners landing, CR-1)
save all
tran 10p 100n
wrdata pout.txt v(out) v(vdd) i(vrf) v(vddc) i(vddc) v(vddd) i(vddd) v(vddb) i(vbias) v(rfp) v(rfn) v(ckr)
write stress.raw
.endc
.end
