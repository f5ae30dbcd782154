* VETIQ bench pout: output power, supply power and thin-oxide stress at I = Q = +63.
* The encoder runs as its synthesised sky130_fd_sc_hd netlist on the kit's cell SPICE,
* clocked by CKR, with I = Q = +63 on its inputs through a tie cell, so the supply
* power counts every supply: VDD (VRF, the balun's centre tap and the comb), VDDC,
* VDDD and the replica bias (VBIAS). The figures come from the last frame
* (8 carrier cycles, 18.44 ns), after the code has reached the switches (near 69 ns)
* and the output has settled.
* thin_oxide_max_v: the largest voltage between any two terminals of the array's
* nfet_01v8 switches (data and clock switch of an LSB and an MSB cell of each axis,
* both branches), of the nMOS and pMOS of sgen's four line drivers and of clkbuf's
* output stage (which drives CK), over the whole run; the comb's switches are 5 V
* devices.
.include bench/harness.spice
.include build/rtl/vetiq_enc_hd.spice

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
save v(out) v(vdd) v(vddc) v(vddd) v(vddb) i(vrf) i(vddc) i(vddd) i(vbias) v(rfp) v(rfn) v(ckr)
* thin-oxide stress: the data- and clock-switch nodes of one LSB and one MSB cell of
* each axis, both branches, with their gates; the four line drivers of sgen (input,
* line, and their supply VDDL), the slave and output nodes of sgen's six flip-flops and
* its seed gate's output (against VSS and VDDF), and clkbuf's output stage (its two
* gates, CK, its supply vo) (R-8; meas/post.py, stress_names).
* The array is
* its flat extraction (signoff/vetiq.toml), whose inner nets are named x1_x2_n.
save v(xcore.xarray.xi_xl0_xp_s) v(xcore.xarray.xi_xl0_xp_m) v(xcore.xarray.xi_xl0_xn_s) v(xcore.xarray.xi_xl0_xn_m) v(xcore.xarray.xi_xm0_xp_s) v(xcore.xarray.xi_xm0_xp_m) v(xcore.xarray.xi_xm0_xn_s) v(xcore.xarray.xi_xm0_xn_m) v(xcore.xarray.xq_xl0_xp_s) v(xcore.xarray.xq_xl0_xp_m) v(xcore.xarray.xq_xl0_xn_s) v(xcore.xarray.xq_xl0_xn_m) v(xcore.xarray.xq_xm0_xp_s) v(xcore.xarray.xq_xm0_xp_m) v(xcore.xarray.xq_xm0_xn_s) v(xcore.xarray.xq_xm0_xn_m) v(xcore.ip) v(xcore.in) v(xcore.qp) v(xcore.qn) v(xcore.im0) v(xcore.il0) v(xcore.qm0) v(xcore.ql0) v(vddc) v(xcore.xsgen.ipb) v(xcore.xsgen.inb) v(xcore.xsgen.qpb) v(xcore.xsgen.qnb) v(xcore.ck) v(xcore.xclkbuf.xcore.gp) v(xcore.xclkbuf.xcore.gn) v(xcore.xclkbuf.xcore.vo) v(xcore.xsgen.vddl) v(xcore.xsgen.vddf) v(xcore.xsgen.ss) v(xcore.xsgen.st) v(xcore.xsgen.s1) v(xcore.xsgen.s2) v(xcore.xsgen.s3) v(xcore.xsgen.s0) v(xcore.xsgen.sd) v(xcore.xsgen.rs) v(xcore.xsgen.rt) v(xcore.xsgen.r1) v(xcore.xsgen.r2) v(xcore.xsgen.r3) v(xcore.xsgen.r0)
tran 10p 100n
wrdata pout.txt v(out) v(vdd) i(vrf) v(vddc) i(vddc) v(vddd) i(vddd) v(vddb) i(vbias) v(rfp) v(rfn) v(ckr)
wrdata stress.txt v(xcore.xarray.xi_xl0_xp_s) v(xcore.xarray.xi_xl0_xp_m) v(xcore.xarray.xi_xl0_xn_s) v(xcore.xarray.xi_xl0_xn_m) v(xcore.xarray.xi_xm0_xp_s) v(xcore.xarray.xi_xm0_xp_m) v(xcore.xarray.xi_xm0_xn_s) v(xcore.xarray.xi_xm0_xn_m) v(xcore.xarray.xq_xl0_xp_s) v(xcore.xarray.xq_xl0_xp_m) v(xcore.xarray.xq_xl0_xn_s) v(xcore.xarray.xq_xl0_xn_m) v(xcore.xarray.xq_xm0_xp_s) v(xcore.xarray.xq_xm0_xp_m) v(xcore.xarray.xq_xm0_xn_s) v(xcore.xarray.xq_xm0_xn_m) v(xcore.ip) v(xcore.in) v(xcore.qp) v(xcore.qn) v(xcore.im0) v(xcore.il0) v(xcore.qm0) v(xcore.ql0) v(vddc) v(xcore.xsgen.ipb) v(xcore.xsgen.inb) v(xcore.xsgen.qpb) v(xcore.xsgen.qnb) v(xcore.ck) v(xcore.xclkbuf.xcore.gp) v(xcore.xclkbuf.xcore.gn) v(xcore.xclkbuf.xcore.vo) v(xcore.xsgen.vddl) v(xcore.xsgen.vddf) v(xcore.xsgen.ss) v(xcore.xsgen.st) v(xcore.xsgen.s1) v(xcore.xsgen.s2) v(xcore.xsgen.s3) v(xcore.xsgen.s0) v(xcore.xsgen.sd) v(xcore.xsgen.rs) v(xcore.xsgen.rt) v(xcore.xsgen.r1) v(xcore.xsgen.r2) v(xcore.xsgen.r3) v(xcore.xsgen.r0)
.endc
.end
