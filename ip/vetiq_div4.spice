*==============================================================================
* vetiq_div4 -- TSPC divide-by-four twisted ring with quadrature phases and CKR
* (VETIQ, clock path, VDDC)
*==============================================================================
*
* Pins: VDDC VSS CK EN P0 P90 P180 P270 CKR
*   CK    clkbuf's full-swing 1735.68 MHz clock; the ring moves on its rising edges
*   EN    asynchronous 1.8 V level: 1 runs; 0 forces state 00 (P0 = P90 = 0,
*         P180 = P270 = 1), CKR low and CKR's divider to 000
*   P0 = Q1, P90 = Q2, P180 = not Q1, P270 = not Q2: 433.92 MHz, each high for half
*         a carrier cycle, rising on successive CK edges
*   CKR   P0 / 8 (54.24 MHz, 50 %), the logic's clock
* Ring: two TSPC flip-flops, D1 = not Q2 (the twist), D2 = Q1;
* (Q1,Q2) 00 -> 10 -> 11 -> 01 -> 00. A two-bit twisted ring has no illegal
* state, so any disturbed state rejoins the sequence.
* CKR: ripple divide-by-eight of Q1. From reset 000 the first P0 rise after EN
* toggles all three stages, so CKR rises a fixed delay after the first P0 rise,
* falls after the 5th P0 rise and rises again after the 9th.
* Budget: <= 3 mW; >= 2.6 GHz at ss_hot; phases in order <= 5 CK cycles after EN.
*
* Simulated (schematic): block bench bench/blocks/div4_start.sp (`make cross`, or
* scripts/cross.py --corners tt ss_hot ss_cold ff_cold --blocks div4): div4 from the real
* clkbuf (0.4 V CLKIN behind 50 ohms), vetiq_core's wire loads plus estimates of sgen's
* and the logic's inputs, EN rising at four timings a quarter of a CK period apart:
*   CK edges after EN (the first counts) until the phases complete 10, 11, 01, 00 and
*   stay in order: 5, 4, 4, 5 at tt, ss_hot and ss_cold; 4, 4, 4, 5 at ff_cold
*   (row divider_start: limit 10, budget 5); the same deck at the crossings ff_hot_lv,
*   tt_rc_high, tt_rc_low, tt_vddc_lo, tt_vddc_hi: 4 to 5.
*   CKR period 18.433 to 18.438 ns, duty 50.0 to 50.3 % at the four corners.
* In the whole circuit the row divider_start (bench start) holds it at every corner.

* ---------------------------------------------------------------------------
* TSPC D flip-flop, rising edge, inverting: QB = not D sampled on CK rise.
* ENB = 1 (EN = 0) resets asynchronously: y is pulled low and its precharge cut,
* so QB is driven high by MP4 (Q = 0) whatever CK does; no node is left floating
* at an unknown level. Release is clean in CK high (y stays low until the
* precharge) and in CK low (y precharges, QB holds).
.subckt vetiq_div4_tspc VDDC VSS CK ENB D QB
* stage 1: x = not D while CK is low (p stack, n pull-down)
XMP1 n1 D VDDC VDDC sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP2 x CK n1 VDDC sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN1 x D VSS VSS sky130_fd_pr__nfet_01v8 W=0.6 L=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
* stage 2: y precharged while CK is low; on CK high y = not x
* MPr cuts the precharge under reset; wide so that the 2-p stack precharges
* y within half of a 2.6 GHz period
XMPr n2 ENB VDDC VDDC sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP3 y CK n2 VDDC sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* MN2/MN3 wide so y falls before MN4/MN5 pull a QB that must stay high far down
XMN2 y x n3 VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMN3 n3 CK VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
* reset pull-down of y: nothing fights it (the precharge is cut), so minimum W
XMNr y ENB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* stage 3: QB = not y on CK high, held on CK low
XMP4 QB y VDDC VDDC sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN4 QB CK n4 VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMN5 n4 y VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
* wire estimate
Cwx x VSS 0.5f
* wire estimate
Cwy y VSS 0.5f
.ends vetiq_div4_tspc

* inverters: x1 drives one gate pair or a short net, x2 the 15 fF phase loads,
* x4 the 30 fF CKR load
.subckt vetiq_div4_invx1 VDDC VSS A Y
XMP Y A VDDC VDDC sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends vetiq_div4_invx1
.subckt vetiq_div4_invx2 VDDC VSS A Y
XMP Y A VDDC VDDC sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends vetiq_div4_invx2
.subckt vetiq_div4_invx4 VDDC VSS A Y
XMP Y A VDDC VDDC sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends vetiq_div4_invx4

* dummy load equal to a TSPC D input (gates of MP1 and MN1), used to give the
* four phase nets equal loads
.subckt vetiq_div4_dload VDDC VSS A
XMP VDDC A VDDC VDDC sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN VSS A VSS VSS sky130_fd_pr__nfet_01v8 W=0.6 L=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
.ends vetiq_div4_dload

* ---------------------------------------------------------------------------
.subckt vetiq_div4 VDDC VSS CK EN P0 P90 P180 P270 CKR
* EN buffer: three inverters make a sharp enb from a slow asynchronous EN
Xe1 VDDC VSS EN en1 vetiq_div4_invx1
Xe2 VDDC VSS en1 en2 vetiq_div4_invx1
Xe3 VDDC VSS en2 enb vetiq_div4_invx2

* ---- twisted ring: D1 = not Q2, D2 = Q1; (Q1,Q2) 00 -> 10 -> 11 -> 01 -> 00
* ===== THE TWIST: D1 = not Q2. FF1's D pin (5th node) is qb2, FF2's own
* ===== complement node. Taking it from q2 instead stalls the ring at 00.
XFF1 VDDC VSS CK enb qb2 qb1 vetiq_div4_tspc
* D2 = Q1 (no twist)
XFF2 VDDC VSS CK enb q1 qb2 vetiq_div4_tspc
* true outputs
Xq1 VDDC VSS qb1 q1 vetiq_div4_invx1
Xq2 VDDC VSS qb2 q2 vetiq_div4_invx1
* equal loads: qb2 carries FF1's D, so qb1 gets a dummy D; q1 carries FF2's D
* and the CKR tap, so q2 gets a dummy D and a dummy tap
Xdl1 VDDC VSS qb1 vetiq_div4_dload
Xdl2 VDDC VSS q2 vetiq_div4_dload
Xtd VDDC VSS q2 tdum vetiq_div4_invx1
* wire estimate
Cwtd tdum VSS 1f

* ---- phase outputs: four equal two-inverter chains into equal loads.
* P0 = Q1 and P90 = Q2 rise on qb falling (fast TSPC path) plus one inverter;
* P180 = not Q1 and P270 = not Q2 rise on qb rising (slower y-then-MP4 path):
* the extra inverter on the Q side roughly balances the two.
XP0a VDDC VSS q1 p0i vetiq_div4_invx1
XP0b VDDC VSS p0i P0 vetiq_div4_invx2
XP90a VDDC VSS q2 p90i vetiq_div4_invx1
XP90b VDDC VSS p90i P90 vetiq_div4_invx2
XP180a VDDC VSS qb1 p180i vetiq_div4_invx1
XP180b VDDC VSS p180i P180 vetiq_div4_invx2
XP270a VDDC VSS qb2 p270i vetiq_div4_invx1
XP270b VDDC VSS p270i P270 vetiq_div4_invx2

* ---- CKR: ripple divide-by-eight of Q1 (= P0), 50 % duty. From reset 000 the
* first Q1 rise toggles all three stages, so CKR rises a fixed delay after the
* first P0 rise after EN, falls after the 5th, rises again after the 9th.
Xt1 VDDC VSS q1 t1 vetiq_div4_invx1
Xt2 VDDC VSS t1 ckd vetiq_div4_invx1
XRa VDDC VSS ckd enb qba qba vetiq_div4_tspc
Xra VDDC VSS qba qa vetiq_div4_invx1
XRb VDDC VSS qa enb qbb qbb vetiq_div4_tspc
Xrb VDDC VSS qbb qbq vetiq_div4_invx1
XRc VDDC VSS qbq enb qbc qbc vetiq_div4_tspc
* CKR = Qc through three inverters sized up to the 30 fF clock pin
Xc1 VDDC VSS qbc c1 vetiq_div4_invx1
Xc2 VDDC VSS c1 c2 vetiq_div4_invx2
Xc3 VDDC VSS c2 CKR vetiq_div4_invx4

* wire estimate
Cw1 qb1 VSS 2f
* wire estimate
Cw2 qb2 VSS 2f
* wire estimate
Cw3 q1 VSS 2f
* wire estimate
Cw4 q2 VSS 2f
* wire estimate
Cw5 enb VSS 5f
* wire estimate
Cw6 p0i VSS 1f
* wire estimate
Cw7 p90i VSS 1f
* wire estimate
Cw8 p180i VSS 1f
* wire estimate
Cw9 p270i VSS 1f
.ends vetiq_div4
