*==============================================================================
* vetiq_comb -- combiner trim banks of the VETIQ RF-DAC (schematic)
*==============================================================================
* What it does: a MIM shunt bank to VSS on RFP and one on RFN. Each has a fixed part
* and four binary-weighted switched parts (T0 = LSB: 1, 2, 4, 8 unit MIMs of 130 fF).
* With the array's drain capacitance they tune the balun primary (bench/balun.spice)
* at 433.92 MHz. T[3:0] is static, set once at tt (T = 1000, mid-range) and held at
* every corner.
* A switched part: unit MIMs from the RF node to a switch node, an nfet_g5v0d10v5 from
* that node to VSS (gate = T bit, 1 = capacitor in), and a res_high_po from VDD that
* holds the off node at VDD, so with the RF swing (VDD +/- 0.7 V) the off node stays
* above VSS (no forward bias). The switch is a 5 V device rather than an nfet_01v8
* with a VDD/2 off-node bias: the on switch carries the bank's share of the drains'
* harmonic currents and its drain swings about VSS, which with a 1.98 V gate at
* ff_cold would put more than 1.98 V across a 1.8 V gate (DR-10).
*
* Pins: VSS VDD RFP RFN T0 T1 T2 T3
*
* Budget: bank Q >= 20; trim range +/- 15 % of the primary C; the tt code mid-range.
* Simulated: block bench bench/blocks/comb_ac.sp (`make comb-ac`; the bank alone,
* RFP and RFN at VDD, small signal at 433.92 MHz), C on RFP in pF and Q, at
*   T =        0            7            8            9            15
*   tt       3.53 / 785   4.34 / 110   4.47 / 95    4.58 / 89    5.28 / 65
*   ss_hot   3.95 / 975   4.89 / 64    5.03 / 56    5.16 / 52    5.96 / 37
*   ss_cold  3.95 / 918   4.89 / 94    5.03 / 83    5.17 / 77    5.97 / 55
*   ff_cold  3.13 / 612   3.83 / 191   3.94 / 157   4.04 / 152   4.64 / 116
* The MIM's corner (+/- 12 %) moves the bank more than one trim step (0.115 pF at tt):
* the trim is set at tt and held, as the specification requires.
*
* Sizes: unit MIM 7.9 x 7.9 um (130 fF, 2 fF/um2 with the model's edge term);
*   fixed part 4 x 20.2 x 20.2 um (3.3 pF) a side; switch nfet_g5v0d10v5 L=0.5 in
*   8 um fingers, 4 fingers a unit MIM (32 um), so every switched part has the same
*   R C; the bank, mostly fixed MIM, keeps its Q far above 20 at every code and corner
*   (table above; lowest 37 at T = 15, ss_hot); bias resistor
*   res_high_po_0p35 L=268 um (about 250 kohm: 7 uA from VDD while its switch is on).

.subckt vetiq_comb VSS VDD RFP RFN T0 T1 T2 T3
* ---- RFP side ----
* fixed part: 4 x 20.2 x 20.2 um MIM
XCFP0 RFP VSS sky130_fd_pr__cap_mim_m3_1 W=20.2 L=20.2 MF=1
XCFP1 RFP VSS sky130_fd_pr__cap_mim_m3_1 W=20.2 L=20.2 MF=1
XCFP2 RFP VSS sky130_fd_pr__cap_mim_m3_1 W=20.2 L=20.2 MF=1
XCFP3 RFP VSS sky130_fd_pr__cap_mim_m3_1 W=20.2 L=20.2 MF=1
* bit T0: 1 unit MIM(s) of 130 fF to node sP0
XCP0_0 RFP sP0 sky130_fd_pr__cap_mim_m3_1 W=7.9 L=7.9 MF=1
* switch: nfet_g5v0d10v5 4 x 8 um fingers (4 fingers a unit MIM)
XSP0 sP0 T0 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=32 L=0.5 nf=4 ad=4.640 as=6.960 pd=33.16 ps=49.74
* off-node bias at VDD through 250 kohm (7 uA from VDD when the switch is on)
XRP0 VDD sP0 VSS sky130_fd_pr__res_high_po_0p35 L=268
* bit T1: 2 unit MIM(s) of 130 fF to node sP1
XCP1_0 RFP sP1 sky130_fd_pr__cap_mim_m3_1 W=7.9 L=7.9 MF=1
XCP1_1 RFP sP1 sky130_fd_pr__cap_mim_m3_1 W=7.9 L=7.9 MF=1
* switch: nfet_g5v0d10v5 8 x 8 um fingers (4 fingers a unit MIM)
XSP1 sP1 T1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=64 L=0.5 nf=8 ad=9.280 as=11.600 pd=66.32 ps=82.90
* off-node bias at VDD through 250 kohm (7 uA from VDD when the switch is on)
XRP1 VDD sP1 VSS sky130_fd_pr__res_high_po_0p35 L=268
* bit T2: 4 unit MIM(s) of 130 fF to node sP2
XCP2_0 RFP sP2 sky130_fd_pr__cap_mim_m3_1 W=7.9 L=7.9 MF=1
XCP2_1 RFP sP2 sky130_fd_pr__cap_mim_m3_1 W=7.9 L=7.9 MF=1
XCP2_2 RFP sP2 sky130_fd_pr__cap_mim_m3_1 W=7.9 L=7.9 MF=1
XCP2_3 RFP sP2 sky130_fd_pr__cap_mim_m3_1 W=7.9 L=7.9 MF=1
* switch: nfet_g5v0d10v5 16 x 8 um fingers (4 fingers a unit MIM)
XSP2 sP2 T2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=128 L=0.5 nf=16 ad=18.560 as=20.880 pd=132.64 ps=149.22
* off-node bias at VDD through 250 kohm (7 uA from VDD when the switch is on)
XRP2 VDD sP2 VSS sky130_fd_pr__res_high_po_0p35 L=268
* bit T3: 8 unit MIM(s) of 130 fF to node sP3
XCP3_0 RFP sP3 sky130_fd_pr__cap_mim_m3_1 W=7.9 L=7.9 MF=1
XCP3_1 RFP sP3 sky130_fd_pr__cap_mim_m3_1 W=7.9 L=7.9 MF=1
XCP3_2 RFP sP3 sky130_fd_pr__cap_mim_m3_1 W=7.9 L=7.9 MF=1
XCP3_3 RFP sP3 sky130_fd_pr__cap_mim_m3_1 W=7.9 L=7.9 MF=1
XCP3_4 RFP sP3 sky130_fd_pr__cap_mim_m3_1 W=7.9 L=7.9 MF=1
XCP3_5 RFP sP3 sky130_fd_pr__cap_mim_m3_1 W=7.9 L=7.9 MF=1
XCP3_6 RFP sP3 sky130_fd_pr__cap_mim_m3_1 W=7.9 L=7.9 MF=1
XCP3_7 RFP sP3 sky130_fd_pr__cap_mim_m3_1 W=7.9 L=7.9 MF=1
* switch: nfet_g5v0d10v5 32 x 8 um fingers (4 fingers a unit MIM)
XSP3 sP3 T3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=256 L=0.5 nf=32 ad=37.120 as=39.440 pd=265.28 ps=281.86
* off-node bias at VDD through 250 kohm (7 uA from VDD when the switch is on)
XRP3 VDD sP3 VSS sky130_fd_pr__res_high_po_0p35 L=268
* wire estimate (bank wiring on RFP)
CwP RFP VSS 30f
* ---- RFN side ----
* fixed part: 4 x 20.2 x 20.2 um MIM
XCFN0 RFN VSS sky130_fd_pr__cap_mim_m3_1 W=20.2 L=20.2 MF=1
XCFN1 RFN VSS sky130_fd_pr__cap_mim_m3_1 W=20.2 L=20.2 MF=1
XCFN2 RFN VSS sky130_fd_pr__cap_mim_m3_1 W=20.2 L=20.2 MF=1
XCFN3 RFN VSS sky130_fd_pr__cap_mim_m3_1 W=20.2 L=20.2 MF=1
* bit T0: 1 unit MIM(s) of 130 fF to node sN0
XCN0_0 RFN sN0 sky130_fd_pr__cap_mim_m3_1 W=7.9 L=7.9 MF=1
* switch: nfet_g5v0d10v5 4 x 8 um fingers (4 fingers a unit MIM)
XSN0 sN0 T0 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=32 L=0.5 nf=4 ad=4.640 as=6.960 pd=33.16 ps=49.74
* off-node bias at VDD through 250 kohm (7 uA from VDD when the switch is on)
XRN0 VDD sN0 VSS sky130_fd_pr__res_high_po_0p35 L=268
* bit T1: 2 unit MIM(s) of 130 fF to node sN1
XCN1_0 RFN sN1 sky130_fd_pr__cap_mim_m3_1 W=7.9 L=7.9 MF=1
XCN1_1 RFN sN1 sky130_fd_pr__cap_mim_m3_1 W=7.9 L=7.9 MF=1
* switch: nfet_g5v0d10v5 8 x 8 um fingers (4 fingers a unit MIM)
XSN1 sN1 T1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=64 L=0.5 nf=8 ad=9.280 as=11.600 pd=66.32 ps=82.90
* off-node bias at VDD through 250 kohm (7 uA from VDD when the switch is on)
XRN1 VDD sN1 VSS sky130_fd_pr__res_high_po_0p35 L=268
* bit T2: 4 unit MIM(s) of 130 fF to node sN2
XCN2_0 RFN sN2 sky130_fd_pr__cap_mim_m3_1 W=7.9 L=7.9 MF=1
XCN2_1 RFN sN2 sky130_fd_pr__cap_mim_m3_1 W=7.9 L=7.9 MF=1
XCN2_2 RFN sN2 sky130_fd_pr__cap_mim_m3_1 W=7.9 L=7.9 MF=1
XCN2_3 RFN sN2 sky130_fd_pr__cap_mim_m3_1 W=7.9 L=7.9 MF=1
* switch: nfet_g5v0d10v5 16 x 8 um fingers (4 fingers a unit MIM)
XSN2 sN2 T2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=128 L=0.5 nf=16 ad=18.560 as=20.880 pd=132.64 ps=149.22
* off-node bias at VDD through 250 kohm (7 uA from VDD when the switch is on)
XRN2 VDD sN2 VSS sky130_fd_pr__res_high_po_0p35 L=268
* bit T3: 8 unit MIM(s) of 130 fF to node sN3
XCN3_0 RFN sN3 sky130_fd_pr__cap_mim_m3_1 W=7.9 L=7.9 MF=1
XCN3_1 RFN sN3 sky130_fd_pr__cap_mim_m3_1 W=7.9 L=7.9 MF=1
XCN3_2 RFN sN3 sky130_fd_pr__cap_mim_m3_1 W=7.9 L=7.9 MF=1
XCN3_3 RFN sN3 sky130_fd_pr__cap_mim_m3_1 W=7.9 L=7.9 MF=1
XCN3_4 RFN sN3 sky130_fd_pr__cap_mim_m3_1 W=7.9 L=7.9 MF=1
XCN3_5 RFN sN3 sky130_fd_pr__cap_mim_m3_1 W=7.9 L=7.9 MF=1
XCN3_6 RFN sN3 sky130_fd_pr__cap_mim_m3_1 W=7.9 L=7.9 MF=1
XCN3_7 RFN sN3 sky130_fd_pr__cap_mim_m3_1 W=7.9 L=7.9 MF=1
* switch: nfet_g5v0d10v5 32 x 8 um fingers (4 fingers a unit MIM)
XSN3 sN3 T3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=256 L=0.5 nf=32 ad=37.120 as=39.440 pd=265.28 ps=281.86
* off-node bias at VDD through 250 kohm (7 uA from VDD when the switch is on)
XRN3 VDD sN3 VSS sky130_fd_pr__res_high_po_0p35 L=268
* wire estimate (bank wiring on RFN)
CwN RFN VSS 30f
.ends vetiq_comb
