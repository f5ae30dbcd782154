* vetiq_array: the I and Q unit arrays of the VETIQ RF-DAC (schematic, first cut).
*
* What it does: for I and for Q, seven MSB cells (weight 8) and seven LSB cells
* (weight 1), 63 units a side, 126 in all. A cell has a P branch (clock IP or QP,
* drain RFP) and an N branch (clock IN or QN, drain RFN). A branch, from the drain
* down: nfet_g5v0d10v5 cascode (gate VCAS, sets the current), nfet_01v8 data switch
* (gate = the cell's bit, 1 = on), nfet_01v8 clock switch (gate = its 25 % pulse,
* source VSS). The data switch sits above the clock switch, so an off cell's clocked
* node is cut from the cascode (carrier leakage). Every clock switch sees its pulse
* whatever the code: the clock load does not depend on the code. An MSB cell is eight
* separate unit instances (each draws its own mismatch; never m=8).
*
* Pins: VSS VCAS IP IN QP QN IM0..IM6 IL0..IL6 QM0..QM6 QL0..QL6 RFP RFN
*   IMk/ILk: I MSB/LSB thermometer bits, QMk/QLk likewise (1 = cell on)
*   IP IN QP QN: 25 % pulses (IP 0-90, QN 90-180, IN 180-270, QP 270-360 deg)
*   RFP RFN: drains, to the balun primary (centre tap at VDD)
*
* Budget: LSB unit 0.35 mA peak at tt with VCAS from the bench replica (bench/bias.spice);
* both switches in deep triode (about 0.09 V each at tt); one branch group conducts at
* a time, so VDD draws 63 units (22 mA, 40 mW at tt, full code).
*
* Simulated (first cut, schematic, tt 1.80 V 27 C, /work/runs/h3/tb_tt.cir: ideal 25 %
* pulses with 50 ps edges, bias.spice, comb at T = 1000, balun.spice, 50 ohms):
*   see the figures in the first block of the test log; DC unit current at the
*   replica's VCAS, drain 1.8 V: 0.35 mA (tt), 0.36 (ss 85 C), 0.35 (ss -40 C),
*   0.33 mA (ff -40 C), /work/runs/h3/rep_*.cir.
*   Drain capacitance (AC, 433.92 MHz, all clocks low, drains at 1.8 V): see header
*   figure CDRAIN below.
*
* Device sizes (um):
*   clock and data switch: nfet_01v8 W=3 L=0.15 (fixed by the lead for the drivers):
*     Ron about 250 ohm each at 1.8 V gate, 0.09 V at 0.35 mA: deep triode.
*   cascode: nfet_g5v0d10v5 W=16 L=0.5 nf=2 (two 8 um fingers, drain shared in the
*     middle): 0.35 mA at VCAS about 1.40 V (tt), saturated down to about 0.6 V at the
*     drain, and its 5 V oxide takes the drain swing (VDD +/- 0.65 V at tt).
*     W=16 rather than 12: VCAS stays at or below VDD at ss_hot (1.62 V) for the
*     replica's ideal reference source; wider costs drain capacitance.

* ---------------------------------------------------------------------------
* One branch: drain D, cascode gate VCAS, data bit B, clock pulse K.
.subckt vetiq_ubr VSS VCAS B K D
* cascode: sets the unit current from VCAS (replica bias); 5 V device takes the swing
XMC D VCAS s VSS sky130_fd_pr__nfet_g5v0d10v5 W=16 L=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
* data switch: cuts the clocked node from the cascode when the bit is 0
XMD s B m VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
* clock switch: 25 % pulse, source on VSS
XMK m K VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
* wire estimate
Cws s VSS 0.3f
* wire estimate
Cwm m VSS 0.2f
.ends vetiq_ubr

* ---------------------------------------------------------------------------
* One unit cell (weight 1): P branch on DP with clock KP, N branch on DN with KN.
.subckt vetiq_ucell VSS VCAS B KP KN DP DN
XP VSS VCAS B KP DP vetiq_ubr
XN VSS VCAS B KN DN vetiq_ubr
.ends vetiq_ucell

* ---------------------------------------------------------------------------
* MSB cell (weight 8): eight separate unit cells sharing one bit.
.subckt vetiq_mcell VSS VCAS B KP KN DP DN
X0 VSS VCAS B KP KN DP DN vetiq_ucell
X1 VSS VCAS B KP KN DP DN vetiq_ucell
X2 VSS VCAS B KP KN DP DN vetiq_ucell
X3 VSS VCAS B KP KN DP DN vetiq_ucell
X4 VSS VCAS B KP KN DP DN vetiq_ucell
X5 VSS VCAS B KP KN DP DN vetiq_ucell
X6 VSS VCAS B KP KN DP DN vetiq_ucell
X7 VSS VCAS B KP KN DP DN vetiq_ucell
* wire estimate (bit line across the eight units)
Cwb B VSS 4f
.ends vetiq_mcell

* ---------------------------------------------------------------------------
* One axis: seven MSB and seven LSB cells, 63 units.
.subckt vetiq_axis VSS VCAS KP KN M0 M1 M2 M3 M4 M5 M6 L0 L1 L2 L3 L4 L5 L6 DP DN
XM0 VSS VCAS M0 KP KN DP DN vetiq_mcell
XM1 VSS VCAS M1 KP KN DP DN vetiq_mcell
XM2 VSS VCAS M2 KP KN DP DN vetiq_mcell
XM3 VSS VCAS M3 KP KN DP DN vetiq_mcell
XM4 VSS VCAS M4 KP KN DP DN vetiq_mcell
XM5 VSS VCAS M5 KP KN DP DN vetiq_mcell
XM6 VSS VCAS M6 KP KN DP DN vetiq_mcell
XL0 VSS VCAS L0 KP KN DP DN vetiq_ucell
XL1 VSS VCAS L1 KP KN DP DN vetiq_ucell
XL2 VSS VCAS L2 KP KN DP DN vetiq_ucell
XL3 VSS VCAS L3 KP KN DP DN vetiq_ucell
XL4 VSS VCAS L4 KP KN DP DN vetiq_ucell
XL5 VSS VCAS L5 KP KN DP DN vetiq_ucell
XL6 VSS VCAS L6 KP KN DP DN vetiq_ucell
* wire estimate (bit routing into the array, 14 lines)
Cwm0 M0 VSS 10f
Cwm1 M1 VSS 10f
Cwm2 M2 VSS 10f
Cwm3 M3 VSS 10f
Cwm4 M4 VSS 10f
Cwm5 M5 VSS 10f
Cwm6 M6 VSS 10f
Cwl0 L0 VSS 10f
Cwl1 L1 VSS 10f
Cwl2 L2 VSS 10f
Cwl3 L3 VSS 10f
Cwl4 L4 VSS 10f
Cwl5 L5 VSS 10f
Cwl6 L6 VSS 10f
.ends vetiq_axis

* ---------------------------------------------------------------------------
.subckt vetiq_array VSS VCAS IP IN QP QN IM0 IM1 IM2 IM3 IM4 IM5 IM6 IL0 IL1 IL2 IL3 IL4
+ IL5 IL6 QM0 QM1 QM2 QM3 QM4 QM5 QM6 QL0 QL1 QL2 QL3 QL4 QL5 QL6 RFP RFN
* I axis: P branches clocked by IP, N branches by IN
XI VSS VCAS IP IN IM0 IM1 IM2 IM3 IM4 IM5 IM6 IL0 IL1 IL2 IL3 IL4 IL5 IL6 RFP RFN vetiq_axis
* Q axis: P branches clocked by QP, N branches by QN
XQ VSS VCAS QP QN QM0 QM1 QM2 QM3 QM4 QM5 QM6 QL0 QL1 QL2 QL3 QL4 QL5 QL6 RFP RFN vetiq_axis
* wire estimate (clock spine, about 400 um a line)
Cwip IP VSS 40f
Cwin IN VSS 40f
Cwqp QP VSS 40f
Cwqn QN VSS 40f
* wire estimate (drain buses, about 400 um each)
Cwdp RFP VSS 50f
Cwdn RFN VSS 50f
* wire estimate (VCAS distribution)
Cwvc VCAS VSS 50f
.ends vetiq_array
