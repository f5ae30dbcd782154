* vetiq_array: the I and Q unit arrays of the VETIQ RF-DAC (schematic of the drawn arrays).
*
* What it does: for I and for Q, seven MSB cells (weight 8) and seven LSB cells
* (weight 1), 63 units a side, 126 in all. A cell has a P branch (clock IP or QP,
* drain RFP) and an N branch (clock IN or QN, drain RFN). A branch, from the drain
* down: nfet_g5v0d10v5 cascode (gate VCAS, sets the current), nfet_01v8 data switch
* (gate = the cell's bit, 1 = on), nfet_01v8 clock switch (gate = its 25 % pulse,
* source VSS). The data switch sits above the clock switch, so an off cell's clocked
* node is cut from the cascode (carrier leakage). Every clock switch sees its pulse
* whatever the code: the clock load does not depend on the code. An MSB cell is one
* branch of eight-finger devices a side (W x 8, nf x 8; never m=8, whose copies share
* one mismatch draw).
*
* Pins: VSS VCAS IP IN QP QN IM0..IM6 IL0..IL6 QM0..QM6 QL0..QL6 RFP RFN
*   IMk/ILk: I MSB/LSB thermometer bits, QMk/QLk likewise (1 = cell on)
*   IP IN QP QN: 25 % pulses (IP 0-90, QN 90-180, IN 180-270, QP 270-360 deg)
*   RFP RFN: drains, to the balun primary (centre tap at VDD)
*
* Budget: LSB unit 0.35 mA peak at tt with VCAS from the bench replica (bench/bias.spice);
* both switches in deep triode (0.09 to 0.1 V each at tt); one branch group conducts at
* a time, so VDD draws 63 units (22 mA, 40 mW at tt, full code).
*
* Drawn: layout/vetiq_array.py (klayout.db, `make gds`); this schematic is what netgen
* matches the layout against. The first cut's wire-estimate capacitors are removed
* (LVS refuses ideal elements; the extraction carries the wiring), and the array's own
* VCAS decoupling is added: 8 cap_mim_m3_1 of 15 x 15.5 um in a block beyond the right
* end of the rows (about 0.5 pF each, hand estimate at 2 fF/um2). The first cut's
* block-bench figures are dropped from this header: their decks are not in the
* repository (R-9).
*
* Extracted (signoff run signoff/vetiq_array.toml; Magic, capacitance only): 1,112
* transistors, 104 of them dummies with every terminal on VSS, merged by
* scripts/merge_fingers.py into the schematic's 168; 8 MIMs; 3,370 fF of wiring
* capacitance (vetiq_array.wiring_fF); drawn area 22,376 um2 (limit 40,000).
*   Clock lines: about 112 fF each in the array (98 fF of it to VSS: the shields),
*   each line 0.33 fF to RFP and 0.34 fF to RFN (DR-3: equal, net 0.01 fF).
*   Drains: about 508 fF each: 188 fF to the cascodes' own source nodes, 129 fF to
*   VSS, 104 fF to VCAS, 75 fF between RFP and RFN (the buses side by side).
*   Data lines: 14 to 41 fF each, almost all to their VSS shields; at most 0.63 fF
*   to another data line (side by side, unshielded, they had 16 to 18 fF).
* Carrier leakage, bench array_leak (bench/array_leak.sp: the extracted array alone,
* bench pulses with 50 ps edges through 30 ohms, comb at T = 1000, balun, 50 ohms):
*   -78.89 dBc tt, -80.39 ss_hot, -79.60 ss_cold, -78.20 ff_cold (limit -40 dBc);
*   I-only carrier +4.78 dBm tt, +4.55 ss_hot, +4.60 ss_cold, +5.02 ff_cold.
*   The same deck on this schematic (signoff sim --schematic, tt): -121.0 dBc.
* Clock load a line: 63 clock-switch gates and the extracted wiring above; sgen's line
* drivers also see the 150 fF of line wire that vetiq_core adds.
*
* Device sizes (um):
*   clock and data switch: nfet_01v8 W=3 L=0.15 (fixed by the lead for the drivers):
*     Ron about 280 ohm each at 1.8 V gate, 0.09 to 0.1 V at 0.35 mA: deep triode.
*   cascode: nfet_g5v0d10v5 W=16 L=0.5 nf=2 (two 8 um fingers, drain shared in the
*     middle): 0.35 mA at VCAS about 1.43 V (tt), saturated down to about 0.6 V at the
*     drain, and its 5 V oxide takes the drain swing (VDD +/- 0.6 V at tt).
*     W=16 rather than 12: VCAS at ss_hot falls from 1.70 V to about VDD (1.62 V);
*     wider costs drain capacitance and gains little (Vt dominates).

* ---------------------------------------------------------------------------
* One branch: drain D, cascode gate VCAS, data bit B, clock pulse K.
.subckt vetiq_ubr VSS VCAS B K D
* cascode: sets the unit current from VCAS (replica bias); 5 V device takes the swing
XMC D VCAS s VSS sky130_fd_pr__nfet_g5v0d10v5 W=16 L=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
* data switch: cuts the clocked node from the cascode when the bit is 0
XMD s B m VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
* clock switch: 25 % pulse, source on VSS
XMK m K VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends vetiq_ubr

* ---------------------------------------------------------------------------
* One unit cell (weight 1): P branch on DP with clock KP, N branch on DN with KN.
.subckt vetiq_ucell VSS VCAS B KP KN DP DN
XP VSS VCAS B KP DP vetiq_ubr
XN VSS VCAS B KN DN vetiq_ubr
.ends vetiq_ucell

* ---------------------------------------------------------------------------
* MSB branch (weight 8): the unit branch drawn as eight fingers of each device,
* W x 8 and nf x 8 (architecture, Blocks, array), not m = 8: the cell's devices draw
* their own mismatch, scaled by their area, as eight units side by side would on
* average. One device a branch position keeps the simulated instance count (and so
* the whole-circuit benches' run time) down: 3 devices a branch instead of 24.
* Junction areas: fingers of the unit's width, drains on the nf/2 inner strips,
* sources on the nf/2 + 1 others (0.29 um each).
.subckt vetiq_mbr VSS VCAS B K D
* cascode: 16 fingers of 8 um (eight units of 2 x 8 um)
XMC D VCAS s VSS sky130_fd_pr__nfet_g5v0d10v5 W=128 L=0.5 nf=16 ad=18.56 as=20.88 pd=132.64 ps=149.22
* data switch: 8 fingers of 3 um
XMD s B m VSS sky130_fd_pr__nfet_01v8 W=24 L=0.15 nf=8 ad=3.48 as=4.35 pd=26.32 ps=32.9
* clock switch: 8 fingers of 3 um, source on VSS
XMK m K VSS VSS sky130_fd_pr__nfet_01v8 W=24 L=0.15 nf=8 ad=3.48 as=4.35 pd=26.32 ps=32.9
.ends vetiq_mbr

* MSB cell (weight 8): a P and an N MSB branch sharing one bit.
.subckt vetiq_mcell VSS VCAS B KP KN DP DN
XP VSS VCAS B KP DP vetiq_mbr
XN VSS VCAS B KN DN vetiq_mbr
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
.ends vetiq_axis

* ---------------------------------------------------------------------------
.subckt vetiq_array VSS VCAS IP IN QP QN IM0 IM1 IM2 IM3 IM4 IM5 IM6 IL0 IL1 IL2 IL3 IL4
+ IL5 IL6 QM0 QM1 QM2 QM3 QM4 QM5 QM6 QL0 QL1 QL2 QL3 QL4 QL5 QL6 RFP RFN
* I axis: P branches clocked by IP, N branches by IN
XI VSS VCAS IP IN IM0 IM1 IM2 IM3 IM4 IM5 IM6 IL0 IL1 IL2 IL3 IL4 IL5 IL6 RFP RFN vetiq_axis
* Q axis: P branches clocked by QP, N branches by QN
XQ VSS VCAS QP QN QM0 QM1 QM2 QM3 QM4 QM5 QM6 QL0 QL1 QL2 QL3 QL4 QL5 QL6 RFP RFN vetiq_axis
* VCAS decoupling in the array: 8 MIMs of 15 x 15.5 um, a block beyond the right end of
* the rows (the rows' metal 3 carries the shielded data tracks), top plate on VCAS;
* the bench's replica keeps its own 200 pF
XCV0 VCAS VSS sky130_fd_pr__cap_mim_m3_1 W=15 L=15.5 MF=1
XCV1 VCAS VSS sky130_fd_pr__cap_mim_m3_1 W=15 L=15.5 MF=1
XCV2 VCAS VSS sky130_fd_pr__cap_mim_m3_1 W=15 L=15.5 MF=1
XCV3 VCAS VSS sky130_fd_pr__cap_mim_m3_1 W=15 L=15.5 MF=1
XCV4 VCAS VSS sky130_fd_pr__cap_mim_m3_1 W=15 L=15.5 MF=1
XCV5 VCAS VSS sky130_fd_pr__cap_mim_m3_1 W=15 L=15.5 MF=1
XCV6 VCAS VSS sky130_fd_pr__cap_mim_m3_1 W=15 L=15.5 MF=1
XCV7 VCAS VSS sky130_fd_pr__cap_mim_m3_1 W=15 L=15.5 MF=1
.ends vetiq_array
