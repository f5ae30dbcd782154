* vetiq_sgen -- sign multiplexer, 25 % pulse generator, CK retiming, drivers
*              and word registers of VETIQ (SKY130, VDDC 1.8 V domain)
*
* Pins: VDDC VSS CK EN P0 P90 P180 P270 CKR SI SQ IW0..IW13 QW0..QW13
*       IP IN QP QN IM0..IM6 IL0..IL6 QM0..QM6 QL0..QL6
*
* Budget: <= 8 mW at tt; width 25 +/- 1.5 %; 20-80 % edges <= 60 ps (tt),
* <= 100 ps (ss) at the array; skew <= 4 ps; CK input capacitance minimal.
*
* Simulated (schematic, no layout): deck block-bench deck tb_tt.cir, tt 1.80 V
* 27 C, 66 ns transient: CK 1.8 V pulse, 40 ps edges, behind 20 ohm; P0..P270
* pulse sources 200 ps after their CK edges, 60 ps edges; CKR 400 ps after a
* P0 rise; words changed 1.5 ns after CKR rises; loads per line 63 nfet
* 3/0.15 gates + 150 fF, per IM/QM bit 16 gates + 60 fF, per IL/QL bit 2
* gates + 20 fF. Figures (analysis script block-bench deck analyse.py):
*   pulse width 566.5-567.4 ps = 24.58-24.62 % of the carrier period
*   20-80 % rise 53.0 ps, fall 47.7 ps at the lines
*   CK-to-line 289.3 ps (rise), 280.4 ps (fall); skew of the four lines
*   0.04 ps (rise), 0.6 ps (fall), schematic only
*   word loads: sign registers on CK edge 28 (I) and 29 (Q) of the frame
*   (CKR rises after edge 8, falls after edge 24); data lines change 288 ps
*   or more after the previous pulse ends and 193 ps or more before the next
*   one starts; SI 0 -> 1 -> 0 with magnitude 9 -> 63 -> 5 (and SQ with Q):
*   the first pulse after each load carries new sign and new magnitude,
*   no partial pulse on any line over the run, except the one that EN = 0
*   cuts (a QN pulse launched 0.17 ns after EN fell is cut to 44 ps)
*   EN = 0: lines below 10 % 305 ps, data lines 637 ps after EN falls; the
*   restart after EN = 1 gives full pulses only
*   VDDC power 4.31 mW (one frame, loads included); CK input 37.8 fF
*   (charge drawn from CK per rising edge / 1.8 V)
* Corners: ss_cold (1.62 V, -40 C, deck tb_ss_cold.cir, 20 ns) FAILS in this
* cut: each line is high for two CK periods and no word is loaded. Cause: the
* decode path (NAND2, inverter, multiplexer, NAND2: about 0.3 ns at ss_cold)
* plus the divider delay puts the end of each 1-T window 76 ps before the
* sampling edge, inside the flip-flop's setup; the load strobes (NAND2,
* inverter, NAND3, inverter into the latch) miss likewise. ff_cold not run.
*
* Signal path (one CK period is T = 576.1 ps; slot s = the quarter after CK
* edge 4n+s, with P0 rising just after edge 4n):
*   NAND2 of two phases: A0 = P0.P270 (high after edge 4n), A1 = P90.P0
*   (4n+1), A2 = P180.P90 (4n+2), A3 = P270.P180 (4n+3).
*   Inverters give A0..A3; transmission-gate sign multiplexer: SI = 1
*   exchanges IP and IN, SQ = 1 exchanges QP and QN; a NAND2 with the
*   synchronised enable makes D (inverted pulse) of each retiming flip-flop.
*   One retiming flip-flop per line on CK's rising edge, then three inverters
*   into the line: CK -> flip-flop -> 3 drivers -> switch gate (four stages).
*   The array sees IP in slot 1, QN in slot 2, IN in slot 3, QP in slot 0,
*   each exactly one CK period wide; divider, AND and multiplexer delays drop
*   out as long as their sum stays inside (hold, T - setup) of the sampling
*   edge. The four line cells (vetiq_sgen_line) are identical.
* Word registers (DR-1, DR-2, DR-4):
*   CKR is sampled once a carrier cycle, at CK edge 4n+3 (a clock gated by A2),
*   where it is at least 0.9 ns from its own edges (it moves 0.45-0.75 ns after
*   edge 4n). Two samples give "CKR has fallen" (c2 & !c1) for edges 4n0+4 ..
*   4n0+7. I loads on edge 4n0+4 (gated by A3), the first edge of an idle I
*   quarter; Q loads on edge 4n0+5 (gated by A0), the first edge of an idle Q
*   quarter. The sign register is clocked by the gated clock itself; its
*   output is sampled by the retiming flip-flop one CK period later, so the new
*   sign governs the axis's next pulse. The 14 bit registers are clocked by the
*   same gated clock delayed by about 0.15 ns, so the data lines change inside
*   the idle quarter, after the previous pulse has ended and before the next
*   one. Any race in the multiplexer settles between two samples of the
*   retiming flip-flops: no sliver pulse can reach a line.
*   All gated clocks are latch-based gates (transparent while CK is low): no
*   clock glitch, no asynchronous crossing.
* EN: EN = 0 presets the four retiming flip-flops at once (lines low) and
*   clears, through a two-flop synchroniser with asynchronous clear (RST,
*   RSTB), the word registers and the frame state. EN = 1 is taken on the
*   second CK edge 4n+3 after EN rises (RSTB); until then D of every retiming
*   flip-flop is held at "no pulse", so the asynchronous preset release cannot
*   upset it, and the lines restart with whole pulses.

*======================================================================
* Leaf cells (junction areas: nf=1 ad=as=0.29*W, pd=ps=2*(W+0.29);
* fingered devices with even nf, drain on the inner strips)
*======================================================================

.subckt vetiq_sgen_inv A Y VDDC VSS wn=0.42 wp=0.84 l=0.15
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 W={wn} L={l} nf=1 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMP Y A VDDC VDDC sky130_fd_pr__pfet_01v8 W={wp} L={l} nf=1 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends

* fingered inverter: nfn, nfp even
.subckt vetiq_sgen_invf A Y VDDC VSS wn=2 wp=4 nfn=2 nfp=2
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 W={wn} L=0.15 nf={nfn} ad={0.145*wn} as={0.29*wn*(nfn/2+1)/nfn} pd={0.29*nfn} ps={0.58*(nfn/2-1)+2*(wn/nfn+0.58)}
XMP Y A VDDC VDDC sky130_fd_pr__pfet_01v8 W={wp} L=0.15 nf={nfp} ad={0.145*wp} as={0.29*wp*(nfp/2+1)/nfp} pd={0.29*nfp} ps={0.58*(nfp/2-1)+2*(wp/nfp+0.58)}
.ends

* Y = !(A.B); A on the transistor next to the output
.subckt vetiq_sgen_nand2 A B Y VDDC VSS wn=0.84 wp=0.84
XMN1 Y A n1 VSS sky130_fd_pr__nfet_01v8 W={wn} L=0.15 nf=1 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMN2 n1 B VSS VSS sky130_fd_pr__nfet_01v8 W={wn} L=0.15 nf=1 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMP1 Y A VDDC VDDC sky130_fd_pr__pfet_01v8 W={wp} L=0.15 nf=1 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMP2 Y B VDDC VDDC sky130_fd_pr__pfet_01v8 W={wp} L=0.15 nf=1 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends

* Y = !(A.B.C)
.subckt vetiq_sgen_nand3 A B C Y VDDC VSS wn=0.84 wp=0.84
XMN1 Y A n1 VSS sky130_fd_pr__nfet_01v8 W={wn} L=0.15 nf=1 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMN2 n1 B n2 VSS sky130_fd_pr__nfet_01v8 W={wn} L=0.15 nf=1 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMN3 n2 C VSS VSS sky130_fd_pr__nfet_01v8 W={wn} L=0.15 nf=1 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMP1 Y A VDDC VDDC sky130_fd_pr__pfet_01v8 W={wp} L=0.15 nf=1 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMP2 Y B VDDC VDDC sky130_fd_pr__pfet_01v8 W={wp} L=0.15 nf=1 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMP3 Y C VDDC VDDC sky130_fd_pr__pfet_01v8 W={wp} L=0.15 nf=1 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends

* Y = !(A+B); A on the transistor next to the output
.subckt vetiq_sgen_nor2 A B Y VDDC VSS wn=0.42 wp=1.68
XMN1 Y A VSS VSS sky130_fd_pr__nfet_01v8 W={wn} L=0.15 nf=1 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMN2 Y B VSS VSS sky130_fd_pr__nfet_01v8 W={wn} L=0.15 nf=1 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMP1 Y A p1 VDDC sky130_fd_pr__pfet_01v8 W={wp} L=0.15 nf=1 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMP2 p1 B VDDC VDDC sky130_fd_pr__pfet_01v8 W={wp} L=0.15 nf=1 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends

* transmission gate A <-> B, on while C = 1 (CB = !C)
.subckt vetiq_sgen_tg A B C CB VDDC VSS wn=0.42 wp=0.42
XMN A C B VSS sky130_fd_pr__nfet_01v8 W={wn} L=0.15 nf=1 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMP A CB B VDDC sky130_fd_pr__pfet_01v8 W={wp} L=0.15 nf=1 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends

* clocked (tristate) inverter Y = !A while C = 1 (CB = !C); feedback of latches
.subckt vetiq_sgen_tinv A Y C CB VDDC VSS wn=0.42 wp=0.42
XMN1 Y C n1 VSS sky130_fd_pr__nfet_01v8 W={wn} L=0.15 nf=1 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMN2 n1 A VSS VSS sky130_fd_pr__nfet_01v8 W={wn} L=0.15 nf=1 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMP1 Y CB p1 VDDC sky130_fd_pr__pfet_01v8 W={wp} L=0.15 nf=1 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMP2 p1 A VDDC VDDC sky130_fd_pr__pfet_01v8 W={wp} L=0.15 nf=1 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends

* 2:1 multiplexer, Y = S ? I1 : I0 (passive, driven by the NAND2 outputs)
.subckt vetiq_sgen_mux2 I0 I1 S SB Y VDDC VSS
XT0 I0 Y SB S VDDC VSS vetiq_sgen_tg wn=0.84 wp=0.84
XT1 I1 Y S SB VDDC VSS vetiq_sgen_tg wn=0.84 wp=0.84
.ends

*----------------------------------------------------------------------
* Static master-slave flip-flop, rising edge of CK (CKB = !CK supplied),
* asynchronous clear: R = 1 / RB = 0 gives Q = 0. Used for the frame state,
* the EN synchroniser and the word registers (clocked once a frame or once a
* carrier cycle by gated clocks). Clocked feedback holds both latches.
*----------------------------------------------------------------------
.subckt vetiq_sgen_dffr D CK CKB RB R Q VDDC VSS
XT1 D M CKB CK VDDC VSS vetiq_sgen_tg wn=0.42 wp=0.42
XG1 M RB MB VDDC VSS vetiq_sgen_nand2 wn=0.42 wp=0.42
XK1 MB M CK CKB VDDC VSS vetiq_sgen_tinv
XT2 MB S CK CKB VDDC VSS vetiq_sgen_tg wn=0.42 wp=0.42
XG2 S R Q VDDC VSS vetiq_sgen_nor2 wn=0.64 wp=1.26
XK2 Q S CKB CK VDDC VSS vetiq_sgen_tinv
.ends

*----------------------------------------------------------------------
* Retiming flip-flop (one per line, all four alike). Local CK inverter so
* that each line sees the same CK load and CKB timing. Asynchronous preset:
* R = 1 / RB = 0 gives Q = 1, which holds the line low (the line is !Q).
* Slave transmission gate and output NAND sized for a fast CK-to-Q.
*----------------------------------------------------------------------
.subckt vetiq_sgen_rff D CK RB R Q VDDC VSS
XI0 CK CKB VDDC VSS vetiq_sgen_inv wn=0.64 wp=1.26
XT1 D M CKB CK VDDC VSS vetiq_sgen_tg wn=0.84 wp=0.84
XG1 M R MB VDDC VSS vetiq_sgen_nor2 wn=0.84 wp=2.52
XK1 MB M CK CKB VDDC VSS vetiq_sgen_tinv
XT2 MB S CK CKB VDDC VSS vetiq_sgen_tg wn=1.26 wp=1.26
XG2 S RB Q VDDC VSS vetiq_sgen_nand2 wn=2.0 wp=2.0
XK2 Q S CKB CK VDDC VSS vetiq_sgen_tinv
.ends

*----------------------------------------------------------------------
* One pulse line: retiming flip-flop + three drivers. D = !(pulse wanted).
* Load: 63 clock-switch gates (nfet 3/0.15) + 150 fF wire, about 0.5 pF.
* Stage ratio about 3.5; last stage sized for 20-80 % edges <= 60 ps at tt.
*----------------------------------------------------------------------
.subckt vetiq_sgen_line D CK RB R OUT VDDC VSS
XF D CK RB R Q VDDC VSS vetiq_sgen_rff
XD1 Q d1 VDDC VSS vetiq_sgen_inv wn=2 wp=4
XD2 d1 d2 VDDC VSS vetiq_sgen_invf wn=8 wp=16 nfn=2 nfp=4
XD3 d2 OUT VDDC VSS vetiq_sgen_invf wn=28 wp=72 nfn=8 nfp=24
* wire estimate
Cw1 d1 VSS 2f
* wire estimate
Cw2 d2 VSS 5f
.ends

*----------------------------------------------------------------------
* Latch-based clock gate: E is taken while CK is low (latch), G = CK.E,
* GB = !G. E may change only while CK is high or low away from CK's rising
* edge, which all its sources do (they change 0.1-0.3 ns after an edge).
*----------------------------------------------------------------------
.subckt vetiq_sgen_icg E CK CKB G GB VDDC VSS
XT1 E L CKB CK VDDC VSS vetiq_sgen_tg wn=0.42 wp=0.42
XI1 L LB VDDC VSS vetiq_sgen_inv wn=0.42 wp=0.84
XK1 LB L CK CKB VDDC VSS vetiq_sgen_tinv
XG1 CK L GB VDDC VSS vetiq_sgen_nand2 wn=0.84 wp=0.84
XI2 GB G VDDC VSS vetiq_sgen_inv wn=0.84 wp=1.68
.ends

* Delay of a gated clock for the bit registers: GD = G late by about 0.15 ns
* (four inverters), so the data lines change near the middle of the idle quarter
.subckt vetiq_sgen_cdel G GD GDB VDDC VSS
XI1 G x1 VDDC VSS vetiq_sgen_inv wn=0.42 wp=0.84
XI2 x1 x2 VDDC VSS vetiq_sgen_inv wn=0.42 wp=0.84
XI3 x2 GDB VDDC VSS vetiq_sgen_inv wn=0.84 wp=1.68
XI4 GDB GD VDDC VSS vetiq_sgen_inv wn=1.26 wp=2.52
.ends

* Word bit to an MSB data line: 16 data-switch gates + 60 fF
.subckt vetiq_sgen_wbm D CK CKB RB R OUT VDDC VSS
XF D CK CKB RB R q VDDC VSS vetiq_sgen_dffr
XD1 q qb VDDC VSS vetiq_sgen_inv wn=0.84 wp=1.68
XD2 qb OUT VDDC VSS vetiq_sgen_invf wn=4 wp=8 nfn=2 nfp=2
.ends

* Word bit to an LSB data line: 2 data-switch gates + 20 fF
.subckt vetiq_sgen_wbl D CK CKB RB R OUT VDDC VSS
XF D CK CKB RB R q VDDC VSS vetiq_sgen_dffr
XD1 q qb VDDC VSS vetiq_sgen_inv wn=0.42 wp=0.84
XD2 qb OUT VDDC VSS vetiq_sgen_inv wn=0.84 wp=1.68
.ends

*======================================================================
* The block
*======================================================================
.subckt vetiq_sgen VDDC VSS CK EN P0 P90 P180 P270 CKR SI SQ IW0 IW1 IW2 IW3 IW4 IW5
+ IW6 IW7 IW8 IW9 IW10 IW11 IW12 IW13 QW0 QW1 QW2 QW3 QW4 QW5 QW6 QW7 QW8 QW9 QW10 QW11
+ QW12 QW13 IP IN QP QN IM0 IM1 IM2 IM3 IM4 IM5 IM6 IL0 IL1 IL2 IL3 IL4 IL5 IL6 QM0 QM1
+ QM2 QM3 QM4 QM5 QM6 QL0 QL1 QL2 QL3 QL4 QL5 QL6

* ---- quarter decode: each phase sees two NAND2 inputs (equal divider loads)
XNA0 P0 P270 NA0 VDDC VSS vetiq_sgen_nand2 wn=0.84 wp=0.84
XNA1 P90 P0 NA1 VDDC VSS vetiq_sgen_nand2 wn=0.84 wp=0.84
XNA2 P180 P90 NA2 VDDC VSS vetiq_sgen_nand2 wn=0.84 wp=0.84
XNA3 P270 P180 NA3 VDDC VSS vetiq_sgen_nand2 wn=0.84 wp=0.84
* true quarters: multiplexer inputs, and A0, A2, A3 also gate the load strobes
XIA0 NA0 A0 VDDC VSS vetiq_sgen_inv wn=0.84 wp=1.68
XIA1 NA1 A1 VDDC VSS vetiq_sgen_inv wn=0.84 wp=1.68
XIA2 NA2 A2 VDDC VSS vetiq_sgen_inv wn=0.84 wp=1.68
XIA3 NA3 A3 VDDC VSS vetiq_sgen_inv wn=0.84 wp=1.68

* ---- sign multiplexer, then the run gate: D of each retiming flip-flop is the
* inverted pulse, forced to "no pulse" until the synchronised enable (RSTB)
XMIP A0 A2 SIR SIRB MIP VDDC VSS vetiq_sgen_mux2
XMIN A2 A0 SIR SIRB MIN VDDC VSS vetiq_sgen_mux2
XMQP A3 A1 SQR SQRB MQP VDDC VSS vetiq_sgen_mux2
XMQN A1 A3 SQR SQRB MQN VDDC VSS vetiq_sgen_mux2
XDIP MIP RSTB DIP VDDC VSS vetiq_sgen_nand2 wn=0.84 wp=0.84
XDIN MIN RSTB DIN VDDC VSS vetiq_sgen_nand2 wn=0.84 wp=0.84
XDQP MQP RSTB DQP VDDC VSS vetiq_sgen_nand2 wn=0.84 wp=0.84
XDQN MQN RSTB DQN VDDC VSS vetiq_sgen_nand2 wn=0.84 wp=0.84

* ---- retiming and drivers: four identical line cells. Their preset comes
* from EN directly (lines low at once); its release, asynchronous, meets a
* flip-flop whose D already equals the preset state (RSTB still low), so it
* cannot upset it. The lines restart when RSTB rises, on a whole CK period.
XEP1 EN PRE VDDC VSS vetiq_sgen_inv wn=1.68 wp=3.36
XEP2 PRE PREB VDDC VSS vetiq_sgen_inv wn=1.68 wp=3.36
XLIP DIP CK PREB PRE IP VDDC VSS vetiq_sgen_line
XLQN DQN CK PREB PRE QN VDDC VSS vetiq_sgen_line
XLIN DIN CK PREB PRE IN VDDC VSS vetiq_sgen_line
XLQP DQP CK PREB PRE QP VDDC VSS vetiq_sgen_line
* wire estimate (CK spine to the four line cells and three clock gates)
Cwck CK VSS 8f

* ---- control clock: CKB for the three clock gates
XCKB CK CKBL VDDC VSS vetiq_sgen_inv wn=0.42 wp=0.84

* ---- once a carrier cycle: gated clock GS on edge 4n+3 (A2 high)
XGS A2 CK CKBL GS GSB VDDC VSS vetiq_sgen_icg

* ---- EN synchroniser, asynchronous clear by EN = 0
XIEN EN ENR VDDC VSS vetiq_sgen_inv
XS1 VDDC GS GSB EN ENR S1 VDDC VSS vetiq_sgen_dffr
XS2 S1 GS GSB EN ENR ENS VDDC VSS vetiq_sgen_dffr
XRS1 ENS RST VDDC VSS vetiq_sgen_inv wn=1.68 wp=3.36
XRS2 RST RSTB VDDC VSS vetiq_sgen_inv wn=1.68 wp=3.36
* wire estimate
Cwr1 RST VSS 10f
* wire estimate
Cwr2 RSTB VSS 10f

* ---- frame state: c1 = CKR at edge 4n+3, c2 = c1 one carrier cycle before
XC1 CKR GS GSB RSTB RST C1 VDDC VSS vetiq_sgen_dffr
XC2 C1 GS GSB RSTB RST C2 VDDC VSS vetiq_sgen_dffr
XIC1 C1 C1B VDDC VSS vetiq_sgen_inv
* I loads on edge 4n0+4 (A3 covers it), Q on edge 4n0+5 (A0 covers it)
XFI C2 C1B A3 NLI VDDC VSS vetiq_sgen_nand3
XFQ C2 C1B A0 NLQ VDDC VSS vetiq_sgen_nand3
XILI NLI LDI VDDC VSS vetiq_sgen_inv
XILQ NLQ LDQ VDDC VSS vetiq_sgen_inv
XGI LDI CK CKBL GI GIB VDDC VSS vetiq_sgen_icg
XGQ LDQ CK CKBL GQ GQB VDDC VSS vetiq_sgen_icg
XDI GI GID GIDB VDDC VSS vetiq_sgen_cdel
XDQ GQ GQD GQDB VDDC VSS vetiq_sgen_cdel
* wire estimate
Cwgi GID VSS 10f
* wire estimate
Cwgq GQD VSS 10f

* ---- sign registers (on the gated clock itself)
XRSI SI GI GIB RSTB RST SIR VDDC VSS vetiq_sgen_dffr
XRSQ SQ GQ GQB RSTB RST SQR VDDC VSS vetiq_sgen_dffr
XISI SIR SIRB VDDC VSS vetiq_sgen_inv
XISQ SQR SQRB VDDC VSS vetiq_sgen_inv

* ---- bit registers and data drivers (on the delayed gated clock)
XWI0 IW0 GID GIDB RSTB RST IL0 VDDC VSS vetiq_sgen_wbl
XWI1 IW1 GID GIDB RSTB RST IL1 VDDC VSS vetiq_sgen_wbl
XWI2 IW2 GID GIDB RSTB RST IL2 VDDC VSS vetiq_sgen_wbl
XWI3 IW3 GID GIDB RSTB RST IL3 VDDC VSS vetiq_sgen_wbl
XWI4 IW4 GID GIDB RSTB RST IL4 VDDC VSS vetiq_sgen_wbl
XWI5 IW5 GID GIDB RSTB RST IL5 VDDC VSS vetiq_sgen_wbl
XWI6 IW6 GID GIDB RSTB RST IL6 VDDC VSS vetiq_sgen_wbl
XWI7 IW7 GID GIDB RSTB RST IM0 VDDC VSS vetiq_sgen_wbm
XWI8 IW8 GID GIDB RSTB RST IM1 VDDC VSS vetiq_sgen_wbm
XWI9 IW9 GID GIDB RSTB RST IM2 VDDC VSS vetiq_sgen_wbm
XWI10 IW10 GID GIDB RSTB RST IM3 VDDC VSS vetiq_sgen_wbm
XWI11 IW11 GID GIDB RSTB RST IM4 VDDC VSS vetiq_sgen_wbm
XWI12 IW12 GID GIDB RSTB RST IM5 VDDC VSS vetiq_sgen_wbm
XWI13 IW13 GID GIDB RSTB RST IM6 VDDC VSS vetiq_sgen_wbm
XWQ0 QW0 GQD GQDB RSTB RST QL0 VDDC VSS vetiq_sgen_wbl
XWQ1 QW1 GQD GQDB RSTB RST QL1 VDDC VSS vetiq_sgen_wbl
XWQ2 QW2 GQD GQDB RSTB RST QL2 VDDC VSS vetiq_sgen_wbl
XWQ3 QW3 GQD GQDB RSTB RST QL3 VDDC VSS vetiq_sgen_wbl
XWQ4 QW4 GQD GQDB RSTB RST QL4 VDDC VSS vetiq_sgen_wbl
XWQ5 QW5 GQD GQDB RSTB RST QL5 VDDC VSS vetiq_sgen_wbl
XWQ6 QW6 GQD GQDB RSTB RST QL6 VDDC VSS vetiq_sgen_wbl
XWQ7 QW7 GQD GQDB RSTB RST QM0 VDDC VSS vetiq_sgen_wbm
XWQ8 QW8 GQD GQDB RSTB RST QM1 VDDC VSS vetiq_sgen_wbm
XWQ9 QW9 GQD GQDB RSTB RST QM2 VDDC VSS vetiq_sgen_wbm
XWQ10 QW10 GQD GQDB RSTB RST QM3 VDDC VSS vetiq_sgen_wbm
XWQ11 QW11 GQD GQDB RSTB RST QM4 VDDC VSS vetiq_sgen_wbm
XWQ12 QW12 GQD GQDB RSTB RST QM5 VDDC VSS vetiq_sgen_wbm
XWQ13 QW13 GQD GQDB RSTB RST QM6 VDDC VSS vetiq_sgen_wbm
.ends vetiq_sgen
