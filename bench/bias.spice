* vetiq_bias: bench replica bias for the array's cascodes (outside the IP).
*
* What it does: a reference current IREF (ideal source from VDD, the same at every
* corner, as a bandgap-derived reference gives) flows into a diode-connected replica
* of one LSB branch, scaled 1:2: one 8 um finger of the unit's 2 x 8 um cascode
* (nfet_g5v0d10v5, gate = drain = VCAS) over a data switch and a clock switch of half
* the unit's width (nfet_01v8 W=1.5 L=0.15), both gates on VDD (not VDDC). A unit of
* the array (W=16 cascode, W=3 switches) then carries about 2 x IREF, following the
* reference rather than the corner (DR-6). A MIM capacitor holds VCAS against the
* array's switching kick.
*
* Pins: VDD VSS VCAS
* Budget: IREF = 182 uA from VDD (0.33 mW at 1.8 V), counted in the VDD power.
* Scaling: 1:2 by fingers for the cascode (same finger width, so the same narrow-width
*   and edge effects) and by width for the switches (1.5 um vs 3 um, both in deep
*   triode, about 0.09 V each).
*
* Simulated (DC, replica with one unit at drain 1.8 V, block-bench deck rep_*.cir, run
*   at IREF = 170 uA): VCAS 1.39 V tt, 1.62 V ss 85 C 1.62 V, 1.49 V ss -40 C,
*   1.26 V ff -40 C 1.98 V; unit 0.327 / 0.344 / 0.331 / 0.307 mA. At 182 uA (tt
*   transient bench block-bench deck tb_tt_states.cir) VCAS is 1.428 V at code zero and
*   1.420 V after a zero-to-full step; the unit carries 0.35 mA. The unit's drain sits at VDD +/- the swing while the
*   replica's drain sits at VCAS: the cascode's output conductance makes the
*   difference between corners (+/- 6 %).
* Open: VCAS reaches VDD at ss_hot (1.62 V); a real reference source needs headroom
*   above VCAS (a 3.3 V rail or a cascode-free mirror) - bench issue, not the IP's.

.subckt vetiq_bias VDD VSS VCAS
* reference current: ideal, corner-independent (bench only)
IREF VDD VCAS 182u
* replica cascode: one finger of the unit's cascode, diode-connected
XRC VCAS VCAS rs VSS sky130_fd_pr__nfet_g5v0d10v5 W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* replica data switch: half width, gate on VDD (always on)
XRD rs VDD rm VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
* replica clock switch: half width, gate on VDD (always on)
XRK rm VDD VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
* VCAS decoupling: 10 x 100 x 100 um MIM, about 200 pF. Sized by charge, not by
* ripple: a cascode's channel exists only while its unit conducts, so the 126
* cascode gates hold about 1.3 pC more at full code than at code zero. With 20 pF
* VCAS fell 60 mV (10 % of the current) after a zero-to-full step and came back with
* the replica's tau = C / gm = 15 ns (a frame); with 200 pF the step is about 6 mV
* (1 %), recovering with tau about 150 ns.
XCD0 VCAS VSS sky130_fd_pr__cap_mim_m3_1 W=100 L=100 MF=1
XCD1 VCAS VSS sky130_fd_pr__cap_mim_m3_1 W=100 L=100 MF=1
XCD2 VCAS VSS sky130_fd_pr__cap_mim_m3_1 W=100 L=100 MF=1
XCD3 VCAS VSS sky130_fd_pr__cap_mim_m3_1 W=100 L=100 MF=1
XCD4 VCAS VSS sky130_fd_pr__cap_mim_m3_1 W=100 L=100 MF=1
XCD5 VCAS VSS sky130_fd_pr__cap_mim_m3_1 W=100 L=100 MF=1
XCD6 VCAS VSS sky130_fd_pr__cap_mim_m3_1 W=100 L=100 MF=1
XCD7 VCAS VSS sky130_fd_pr__cap_mim_m3_1 W=100 L=100 MF=1
XCD8 VCAS VSS sky130_fd_pr__cap_mim_m3_1 W=100 L=100 MF=1
XCD9 VCAS VSS sky130_fd_pr__cap_mim_m3_1 W=100 L=100 MF=1
.ends vetiq_bias
