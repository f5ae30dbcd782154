*==============================================================================
* vetiq_bias -- bench replica bias for the array's cascodes (outside the IP)
*==============================================================================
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
* Simulated: block bench bench/blocks/bias_dc.sp (`make bias-dc`; the replica and one
*   unit branch of the array, bit and clock on VDD, drain at VDD, DC):
*   VCAS 1.428 V, unit 0.351 mA tt; 1.677 V, 0.367 mA ss_hot; 1.524 V, 0.352 mA
*   ss_cold; 1.282 V, 0.333 mA ff_cold. The unit's drain swings about VDD in use while
*   the replica's sits at VCAS: the cascode's output conductance makes the difference
*   between corners (about +/- 5 %).
* Open: VCAS stands above VDD at ss_hot (1.68 V against 1.62 V): a real reference
*   source needs headroom above VCAS (a 3.3 V rail or a cascode-free mirror); this is
*   the bench's source, not the IP's.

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
* cascode gates hold about 1.3 pC more at full code than at code zero (hand
* estimate: 126 x 16 um x 0.5 um of thick-oxide gate at about 3 fF/um2, two thirds
* of it in saturation, times about 0.65 V of overdrive). With 20 pF that is a 65 mV step (about 10 % of the current) after a
* zero-to-full step, recovering with the replica's tau = C / gm (about 15 ns, a
* frame); with 200 pF about 6.5 mV (1 %), recovering with tau about 150 ns.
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
