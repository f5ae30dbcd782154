* vetiq_sgen -- 25 % pulse generator, sign exchange, line drivers and word store of
*               VETIQ (fifth cut; SKY130, VDDC domain)
*
* Pins (order fixed by vetiq_core): VDDC VSS CK EN P0 P90 P180 P270 CKR SI SQ
*   IW0..IW13 QW0..QW13 IP IN QP QN IM0..IM6 IL0..IL6 QM0..QM6 QL0..QL6
*   CK        clkbuf's full-swing clock; only its rising edges are used
*   P0..P270  div4's phases (P0 = Q1, P90 = Q2, P180 = !Q1, P270 = !Q2); P0 rises just
*             after CK edge 4n, P90 after 4n+1, P180 after 4n+2, P270 after 4n+3
*   CKR       the frame clock (P0 / 8), sampled here to find the frame
*   SI, IW    the I word as the logic launches it on CKR's rise: sign, LSB thermometer
*             IW0..6 (-> IL0..6), MSB thermometer IW7..13 (-> IM0..6); SQ, QW for Q
*   IP IN QP QN  25 % pulses to the array's clock switches. Slot s is the CK period
*             after edge 4n+s: unsigned, IP is high in slot 1, QN in 2, IN in 3, QP in 0
*             (Q leads I by 90 degrees); SI = 1 exchanges IP and IN, SQ = 1 QP and QN
*   IM IL QM QL  the 28 data lines, high = cell on
* Budget (architecture, Blocks): <= 8 mW at tt; width 25 +/- 1.5 %; 20-80 % edges at
* the array <= 60 ps (tt), <= 100 ps (ss); skew <= 4 ps (ss_cold); no device over
* 1.98 V at ff_cold; <= 700 transistors with literal sizes; CK -> line <= 300 ps/V of
* VDDC at ss_cold, <= 250 ps/V at tt; the timing rows of the architecture's Timing.
*
* How it works
*  Pulses. No quarter is decoded: a small seed flip-flop FS samples P270 on CK, which
*  settles through one of the divider's fast paths (a TSPC output's quick edge, or two
*  inverters after its slow one) about 0.3 ns before the sampling edge at ss_cold;
*  RS = P270 retimed is high in slots 0 and 1, and the seed gate NOR(SS, Q1) = RS.!Q1
*  is a one-slot token (slot 0: F1's own output Q1, high in slot 1, ends it; the fourth
*  cut's second seed flip-flop FT is gone). The token runs through four identical line
*  flip-flops F1 -> F2 -> F3 -> F0 on CK (D = the previous one's chain output Q), so Rs
*  and Qs are high in slot s for exactly one CK period and every line edge is a CK edge
*  plus one flip-flop, one sign gate and one driver. Each flip-flop has two outputs of
*  its slave node S: R drives only the sign gates and is sized for the width over
*  temperature, Q (small) the chain, the strobes and the seed gate. The
*  divider's delay ends at FS (setup path: the divider alone; a decode gate merged
*  into the first of a chain of retiming flip-flops). The chain is open (F0 feeds
*  nothing), refreshed from the divider every carrier cycle.
*  Sign. Behind the flip-flops: IP = !SI.R1 + SI.R3, IN = !SI.R3 + SI.R1, QP = !SQ.R0 +
*  SQ.R2, QN = !SQ.R2 + SQ.R0, one sign gate a line (an AOI22's pull-down; its pull-up
*  split so that each R device sits next to the output whichever sign is selected). A
*  select changes only while both of its axis's R inputs are low (the idle quarter), so
*  the exchange can neither cut nor stretch nor add a pulse (DR-4). Chosen over a decode from the divider's flip-flop
*  nodes (which needs div4 and vetiq_core pin changes and still leaves a decode and a
*  multiplexer before the flip-flops) because the setup path keeps no gate at all and
*  the sign acts, like the magnitude, in the idle quarter before the pulse it governs.
*  Word store. Latches (a pass gate, a NAND2 with the clear, a clocked keeper),
*  transparent for one CK period once a frame. W = "CKR has fallen" (CKR sampled on
*  P270's rise, about 1 ns from CKR's own edges at every corner; W = C2.!C1, one carrier
*  cycle). Magnitude latches open on W.R2 (I, slot 2) and W.R1 (Q, slot 1), so the data
*  lines change in the axis's idle quarter after its previous pulse has ended at the
*  array; the sign latch and a "loaded" latch open in the same slot from the fall of
*  the flip-flop's slave node (W.!S2, W.!S1), about 0.15 ns earlier, so the selects
*  settle inside the idle quarter too. Sign and magnitude act on the same, next pulse.
*  EN = 0 clears every latch (data lines low; both selects of each axis low: all four
*  lines low about 1 ns after EN falls, DR-8) and sets the frame flip-flop C1 (no stale
*  W survives). After EN rises the lines stay low until each axis's first load (about
*  10 ns, after CKR's first fall), which lands in an idle quarter: whole pulses only.
*  Supply. The seed and line flip-flops run on VDDF (VDDC through 20 ohm and 1 nF;
*  a bleed while EN = 0 draws about their running current, so VDDF sits about 20 mV
*  under VDDC from the operating point on); the sign gates, the select gates, the line
*  drivers and the data-line drivers on VDDL (VDDC through 30 ohm and 670 pF), about 60
*  mV (tt) to 75 mV (ff_cold) under VDDC with the lines running. Both filters have a 20
*  ns pole, so each stage sees about a quarter of a 27.12 MHz ripple; VDDL's drop leaves
*  room under 1.98 V for the drivers' gate-drain kicks (R-8), and a bleed an axis, on
*  while the axis is not loaded, holds that drop before the first pulse too.
*
* Size: 669 MOS instances, literal sizes (each filter capacitor is one instance, m =
* 3968 and m = 2646 of 6 x 5 um: 0.198 mm2 of gate); word store 28 x 12 + 4 x 10 = 376.
* CK input: the gates of four line flip-flops and one seed flip-flop, about 42 um of
* gate (about 0.07 pF; the fourth cut's FT, 6 um, is gone).
*
* Simulated (schematic; block bench `make sgen-margins`: bench/blocks/sgen_timing.sp with the
* real clkbuf, div4 and array, vetiq_core's wire estimates, words through kit cells,
* and bench/blocks/sgen_ff_setup.sp for the flip-flop's setup and hold; crossings at half the
* corner's nominal VDDC; figures: tt / ss_hot / ss_cold / ff_cold):
*   line flip-flop setup (10 % push-out) 93 / 132 / 157 / 64 ps; hold 20 / 19 / 25 / 14 ps
*   setup margin (worst of the seed's P270 and the chain's D nets; SD at every corner)
*     253 / 116 / 95 / 287 ps; hold margin 95 / 152 / 143 / 65 ps
*   load strobes: W settled 831 / 661 / 603 / 967 ps before and held 295 / 485 / 471 /
*     196 ps after the Q pulse it gates; words stable >= 5.55 ns around every strobe
*   data lines: >= 111 / 196 / 155 / 153 ps after the axis's previous pulse ends and
*     >= 372 / 271 / 259 / 334 ps before its next one starts; sign selects >= 263 /
*     147 / 101 / 233 ps from the R edges around them
*   pulse width 25.05-25.26 / 23.91-24.60 / 25.47-26.21 / 25.44-25.51 % of the carrier
*     period, no glitch; 20-80 % edges rise/fall 44.3/52.6, 59.5/70.6, 58.3/62.4,
*     33.6/37.9 ps; CK -> line rise/fall 399/403, 567/554, 568/591, 278/289 ps; skew
*     between the four lines 0.2, 1.7, 2.2, 0.2 ps
*   largest line voltage 1.795 / 1.622 / 1.640 / 1.966 V; data lines 1.795 / 1.624 /
*     1.629 / 1.954 V; across a driver device 1.841 / 1.659 / 1.658 / 2.022 V (FAILS at
*     ff_cold: a driver's gate, the sign gate's output, 2.018 V while its axis is not
*     loaded, before the first load and after EN falls; 1.958 V with the lines running.
*     Fourth cut 1.969 V: the sign gate's 28 um nMOS couples R's rise into it more)
*   inner nodes (the bench's saved set, each against the supply of the gates it drives):
*     the flip-flop nodes bench/pout.sp probes 1.960 / 1.783 / 1.776 / 2.148 V (FAILS at
*     ff_cold: S1 2.148, S0-S3 2.143-2.148); all saved 2.012 / 1.815 / 1.838 / 2.195 V
*     (FAILS at tt and ff_cold: a word latch's X)
*   EN = 0: lines below 10 mV, last line fall 1.08 / 1.37 / 1.44 / 0.82 ns after EN
*   power (sgen's VDDC, lines running, words loading) 6.99 / 5.23 / 5.16 / 8.85 mW
*   VDDF (lowest) 1.765 / 1.586 / 1.590 / 1.947 V; VDDL 1.718 / 1.533 / 1.545 / 1.903 V
*   VDDC 1.59 V (ss_cold_159 / ss_hot_159): setup margin 60 / 99 ps, hold 150 / 163
*     ps, data lines >= 166/235 and 207/253 ps, selects >= 72 / 131 ps, width
*     25.36-26.33 / 23.68-24.55 %, edges 61.2/64.6 and 61.5/72.4 ps, skew 3.8 / 2.2 ps;
*     last line fall 1.48 / 1.40 ns after EN (at ss_cold_159 a line is still at 0.63 V
*     at the bench's 1.5 ns mark)
*   CK -> line against VDDC (sgen's and clkbuf's supply moved together; CK and line
*     taken at fixed levels), DC +/- 20 mV: tt rise -376, fall -350 ps/V; ss_cold rise
*     -916, fall -892 ps/V. At 27.12 MHz (20 mV sine on VDDC, fit over two ripple
*     periods): tt rise 108, fall 103 ps/V; ss_cold rise 249, fall 248 ps/V (budgets 250
*     and 300; fourth cut 110/99 and 236/251)
*   whole circuit (signoff sim, schematic, extracted array): bench pout at ff_cold
*     thin_oxide_max_v 2.128 V (FAILS: S3 against VSS; S0-S2 2.126-2.128, SD 2.086, SS
*     2.065, Q1-Q3 2.02, the drivers 2.019, R0-R3 1.99; third cut 2.159 at ST), pout_dbm
*     7.60; bench ripple at ss_cold sideband_dbc -36.44
*   sgen alone with an ideal clock (scripts/sgen_nodes.py, `make sgen-nodes`), every
*     device by |Vgs|, |Vgd|, |Vds|: ff_cold worst 2.241 V (a sign strobe NOR2's pMOS,
*     its stack's inner node floating), 611 of 669 devices over 1.98 V, 637 over 1.97 V
*     (fourth cut 2.242 V, 616 and 621 of 673); tt_vddc_hi worst 2.213 V, 610 over 1.98 V,
*     644 over 1.97 V (fourth cut 2.214 V, 616 and 622). Flip-flop nodes at ff_cold: S0-S3
*     2.143-2.150, SS 2.076, SD 2.069, Q1-Q3 2.036-2.040, RS 2.009, R0-R3 1.989-1.990 V
*     (fourth cut at tt_vddc_hi: ST 2.167, S 2.136-2.155, SD 2.130, RT 2.025); widths
*     25.41-25.49 % (ff_cold), 24.96-25.09 % (tt_vddc_hi; fourth cut 23.76-23.91)
* Open: R-8 at ff_cold. The flip-flops' slave nodes S (about 0.19 V over VDDF as the
*   slave gate's pMOS turns off), their master nodes M and MB, the seed flip-flop's
*   master node (P270 passed from VDDC), the driver gates while an axis is not loaded
*   (above), the word latches' X nodes (the words, 1.98 V, passed and lifted as the
*   gate closes), the strobes and the frame window on VDDC (1.98 V there), and the
*   inner nodes of series stacks in the gates (AOI22, NAND2, NOR2): every input that
*   arrives at 1.98 V (P270, CKR, EN, SI, SQ, the words) puts 1.98 V across the devices
*   that receive it. The fifth cut's trials on the slave node are in the design notes
*   (none kept). Not run on this cut: mismatch, layout, `make sgen-crossings`.

*----------------------------------------------------------------------
* Retiming flip-flop, one per quarter (four alike), rising edge of CK, no reset:
* R = Q = D sampled on CK's rise, S = !R (the slave node). Master-slave with transmission
* gates and clocked keepers. The slave gate's nMOS, on CKBB, passes MB's fall to S:
* R's rise (a line's rising edge) follows CK by two inverters, one pass gate and one
* inverter. Each keeper is an inverter and a transmission gate (the two stacks of the
* third cut's clocked inverter joined at their inner node): an inner node between two
* off devices floated, and CK's edges lifted it to 2.32-2.34 V at ff_cold, Vds over
* 1.98 V across the off clock device (scripts/sgen_nodes.py, ff_cold).
*----------------------------------------------------------------------
.subckt vetiq_sgen_rff D CK R Q S VDDF VSS
* local CK inverter: each of the four flip-flops loads CK alike
XMN0 CKB CK VSS VSS sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMP0 CKB CK VDDF VDDF sky130_fd_pr__pfet_01v8 W=3.36 L=0.15 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
* master gate, open while CK is low: D reaches M through one transmission gate
XMT1N D CKB M VSS sky130_fd_pr__nfet_01v8 W=2.52 L=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XMT1P D CK M VDDF sky130_fd_pr__pfet_01v8 W=3.36 L=0.15 nf=2 ad=0.4872 as=0.9744 pd=0.58 ps=4.52
XMN1 MB M VSS VSS sky130_fd_pr__nfet_01v8 W=2.52 L=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XMP1 MB M VDDF VDDF sky130_fd_pr__pfet_01v8 W=4.2 L=0.15 nf=2 ad=0.609 as=1.218 pd=0.58 ps=5.36
* master keeper (clocked, no ratio fight): k1 = !MB, passed to M while CK is high
XMK1N M CK k1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMK1NA k1 MB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMK1P M CKB k1 VDDF sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMK1PA k1 MB VDDF VDDF sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* slave gate: its pMOS on CKB, its nMOS on CKBB (a local inverter on VDDF, below):
* the nMOS passes MB's fall (the line's rising edge). On CK itself (second cut) its
* pass strength followed CK's swing, the unfiltered VDDC (176 ps/V of the R edges at
* 27.12 MHz at ss_cold). Open (R-8): as CKB rises at CK's fall, this pMOS puts its
* channel and overlap charge on S and MB while S floats (the keeper opens one inverter
* later, 0.42 um): S 0.19 to 0.20 V over VDDF at ff_cold (scripts/sgen_nodes.py). Tried:
* a half-size dummy pMOS on S driven by CK took half of it at CK's fall and put it back
* at CK's rise (S 0.22 V over VDDF then); driven by CKBB it came too late (0.19 V).
XMT2N MB CKBB S VSS sky130_fd_pr__nfet_01v8 W=2.52 L=0.15 nf=2 ad=0.3654 as=0.7308 pd=0.58 ps=3.68
XMT2P MB CKB S VDDF sky130_fd_pr__pfet_01v8 W=8.4 L=0.15 nf=4 ad=1.218 as=1.827 pd=1.16 ps=5.94
* line output R = !S: drives only the two AOI22 B inputs of its line pair (2 x 92 um).
* Sized for the pulse width over temperature (fifth cut): the line's rise goes through
* this pMOS and the sign gate's nMOS, its fall through this nMOS and the sign gate's
* pMOS; at ss a pMOS stage is faster hot than cold and an nMOS stage slower, so a slow
* pMOS here (10.4 um, was 16) and a fast sign-gate nMOS (28 um, was 12) take out most of
* the hot-cold spread (make sgen-margins; design notes, fifth cut)
XMN2 R S VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.16
XMP2 R S VDDF VDDF sky130_fd_pr__pfet_01v8 W=10.4 L=0.15 nf=4 ad=1.508 as=2.262 pd=1.16 ps=6.94
* chain output Q = !S: the next flip-flop's D, a strobe (or its dummy), the seed gate
* (Q1) or its dummy, kept off R so that R can be slow without costing the chain's setup
XMN2Q Q S VSS VSS sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMP2Q Q S VDDF VDDF sky130_fd_pr__pfet_01v8 W=3.36 L=0.15 nf=2 ad=0.4872 as=0.9744 pd=0.58 ps=4.52
* slave keeper: k2 = !Q, passed to S while CK is low (its pMOS on CKBB)
XMK2N S CKB k2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMK2NA k2 Q VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMK2P S CKBB k2 VDDF sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMK2PA k2 Q VDDF VDDF sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* CKBB = !CKB on VDDF: the slave's nMOS and keeper pMOS
XMN3 CKBB CKB VSS VSS sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMP3 CKBB CKB VDDF VDDF sky130_fd_pr__pfet_01v8 W=3.36 L=0.15 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
* wire estimates
CwM M VSS 0.5f
CwS S VSS 0.5f
CwR R VSS 3f
CwQ Q VSS 2f
.ends vetiq_sgen_rff

*----------------------------------------------------------------------
* Seed flip-flop (FS): R = D sampled on CK's rise, S = !R. Small and lightly
* loaded, so its master settles quickly: the divider-to-CK setup path ends here, not in
* a line flip-flop. Keepers as in vetiq_sgen_rff (an inverter and a transmission gate).
* FS's master passes P270, a VDDC net, onto M: M goes about 0.18 V over P270's level at
* ff_cold (open; an input inverter on VDDF would keep VDDC off it, at one gate of setup).
*----------------------------------------------------------------------
.subckt vetiq_sgen_sff D CK R S VDDF VSS
XMN0 CKB CK VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP0 CKB CK VDDF VDDF sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMT1N D CKB M VSS sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMT1P D CK M VDDF sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMN1 MB M VSS VSS sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMP1 MB M VDDF VDDF sky130_fd_pr__pfet_01v8 W=2.52 L=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XMK1N M CK k1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMK1NA k1 MB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMK1P M CKB k1 VDDF sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMK1PA k1 MB VDDF VDDF sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMT2N MB CK S VSS sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMT2P MB CKB S VDDF sky130_fd_pr__pfet_01v8 W=2.52 L=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XMN2 R S VSS VSS sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMP2 R S VDDF VDDF sky130_fd_pr__pfet_01v8 W=3.36 L=0.15 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
XMK2N S CKB k2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMK2NA k2 R VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMK2P S CK k2 VDDF sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMK2PA k2 R VDDF VDDF sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* wire estimate
CwR R VSS 2f
.ends vetiq_sgen_sff

*----------------------------------------------------------------------
* Seed gate: Y = !(A + B) = RS.!Q1 (A = SS, B = Q1), high in slot 0 only; it settles
* about 0.2 ns after CK's edge. Its drive is close to the Q inverters that feed the
* other line flip-flops' D: a weak seed (0.84/2.52 um) left F1's master node short of
* the rail at CK's edge and F1's output 35 ps late at ss_cold. Open (R-8): B's rise
* lifts SD over VDDF through the 8 um pMOS's gate-drain charge (fourth cut, with RT:
* about 0.18 V), and F1's master gate closing moves it by +0.05 / -0.10 V at each CK
* rise. Tried in the fourth cut:
* nMOS 4 um and 70 fF of gate on SD (1.963 V at ff_cold, scripts/sgen_nodes.py), but
* through the two 8 um pMOS in series SD then rose in about 0.4 ns at ss_cold_159 and F1
* never caught the token (no pulse at all, block bench).
*----------------------------------------------------------------------
.subckt vetiq_sgen_nor2f A B Y VDDF VSS
XMNA Y A VSS VSS sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMNB Y B VSS VSS sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMPB Y B p1 VDDF sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.16
XMPA p1 A VDDF VDDF sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.16
* wire estimate
CwY Y VSS 1f
.ends vetiq_sgen_nor2f

*----------------------------------------------------------------------
* Dummy load equal to the seed gate's B input (Q1 drives it), on Q0, Q2, Q3.
*----------------------------------------------------------------------
.subckt vetiq_sgen_dloadnor A VDDF VSS
XMN VSS A VSS VSS sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMP VDDF A VDDF VDDF sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.16
.ends vetiq_sgen_dloadnor

*----------------------------------------------------------------------
* Dummy load on P0, P90 and P180 close to FS's D (its master inverter's gates).
*----------------------------------------------------------------------
.subckt vetiq_sgen_dloadsff A VDDF VSS
XMN VSS A VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP VDDF A VDDF VDDF sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
.ends vetiq_sgen_dloadsff

*----------------------------------------------------------------------
* Sign exchange and first driver of a line, behind the retiming flip-flops: Y = !(A1.B1 +
* A2.B2) while A1, A2 are complementary (the exchange acts only in the axis's idle
* quarters, where both of its R inputs are low, so it cannot cut or stretch a pulse;
* DR-4); Y high (line low) while both selects are low (not loaded, EN = 0).
*----------------------------------------------------------------------
.subckt vetiq_sgen_aoi A1 B1 A2 B2 Y VDDF VSS
* pull-down A1.B1 + A2.B2 (as an AOI22), pull-up !B1.!A2 + !B2.!A1, as two series
* pairs each, so a line's edges see the same gate whichever sign is selected (an
* AOI22's shared pull-up: +45 ps on one sign's rise at tt). Y floats only while both
* selects are high, for tens of ps inside an idle quarter. On VDDL, like the driver
* it feeds. nMOS pairs: the R (B) device next to Y, the select (A) at the rail (turned
* round, the inner node left low while the pair was inactive widened the first pulse
* after a sign change by 1.4 % at ss_cold). pMOS pairs: the select next to Y, the R
* device at the rail, so an inactive R input's gate-drain charge lands on an inner
* node cut off by its off select device, not on Y (R-8: 85 mV over the supply at
* ff_cold with the R device next to Y). n 28 um a device (was 12): Y's fall (the
* line's rise) into the 172 um driver, wide so that the rise's delay grows at hot as
* little as the fall's (pulse width over temperature; design notes, sgen fifth cut);
* p 64 um a device, two in series on Y's rise (the line's fall)
XMNB1 Y B1 n1 VSS sky130_fd_pr__nfet_01v8 W=28 L=0.15 nf=4 ad=2.03 as=3.045 pd=1.16 ps=8.54
XMNA1 n1 A1 VSS VSS sky130_fd_pr__nfet_01v8 W=28 L=0.15 nf=4 ad=2.03 as=3.045 pd=1.16 ps=8.54
XMNB2 Y B2 n2 VSS sky130_fd_pr__nfet_01v8 W=28 L=0.15 nf=4 ad=2.03 as=3.045 pd=1.16 ps=8.54
XMNA2 n2 A2 VSS VSS sky130_fd_pr__nfet_01v8 W=28 L=0.15 nf=4 ad=2.03 as=3.045 pd=1.16 ps=8.54
XMPA2 Y A2 p1 VDDF sky130_fd_pr__pfet_01v8 W=64 L=0.15 nf=4 ad=9.28 as=13.92 pd=1.16 ps=33.74
XMPB1 p1 B1 VDDF VDDF sky130_fd_pr__pfet_01v8 W=64 L=0.15 nf=4 ad=9.28 as=13.92 pd=1.16 ps=33.74
XMPA1 Y A1 p2 VDDF sky130_fd_pr__pfet_01v8 W=64 L=0.15 nf=4 ad=9.28 as=13.92 pd=1.16 ps=33.74
XMPB2 p2 B2 VDDF VDDF sky130_fd_pr__pfet_01v8 W=64 L=0.15 nf=4 ad=9.28 as=13.92 pd=1.16 ps=33.74
* both selects low (EN = 0, not loaded, the exchange's break-before-make side): Y held
* high whatever R1, R3 hold (the third term of the full pull-up). Without it the
* operating point with R1 = R3 = 1 left Y at 0.9 V, and the four drivers drew about
* 7 mA from VDDL until the clock had run (VDDL 1.76 V at the start, ff_cold)
XMPS1 Y A1 p3 VDDF sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPS2 p3 A2 VDDF VDDF sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* wire estimate
CwY Y VSS 3f
.ends vetiq_sgen_aoi

*----------------------------------------------------------------------
* Line driver: one inverter into the clock spine. p 140 um (24 fingers) for the rise,
* n 32 um (8 fingers) for the fall.
*----------------------------------------------------------------------
.subckt vetiq_sgen_drv A Y VDDL VSS
* 20-80 % edges <= 60 ps (tt) into about 0.55 pF (63 clock-switch gates, spine
* and wire estimates), on VDDL (about 60 mV under VDDC at tt: pMOS 140 um, was 108,
* keeps the rise edge). The nMOS is small (was 48 um): its delay grows most at hot and
* widens the hot pulses, which the drop on VDDL narrows
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 W=32 L=0.15 nf=8 ad=4.64 as=5.8 pd=2.32 ps=10.9
XMP Y A VDDL VDDL sky130_fd_pr__pfet_01v8 W=140 L=0.15 nf=24 ad=20.3 as=21.99 pd=6.96 ps=19.21
.ends vetiq_sgen_drv

*----------------------------------------------------------------------
* Word-store latch: transparent while L = 1 (one CK period in the axis's idle
* quarter, once a frame), cleared by CLRB = 0 (EN = 0). X = the stored bit, Y = !X;
* both 0 / 1 while cleared.
* The keeper is an inverter (k = !Y) and a transmission gate, as in the flip-flops.
*----------------------------------------------------------------------
.subckt vetiq_sgen_wl D L LB CLRB X Y VDDC VSS
* input gate, open while L = 1 (the load strobe)
XMTN D L X VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTP D LB X VDDC sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Y = !(X.CLRB): !D when loaded, 1 while cleared
XMN1 Y X n1 VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN2 n1 CLRB VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP1 Y X VDDC VDDC sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP2 Y CLRB VDDC VDDC sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* clocked keeper: k = !Y passed to X while L = 0 (X = 0 while cleared)
XMKN X LB k VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMKNA k Y VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMKP X L k VDDC sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMKPA k Y VDDC VDDC sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends vetiq_sgen_wl

*----------------------------------------------------------------------
* Sign and "loaded" latch: vetiq_sgen_wl with a wider input gate (its X drives the
* select gates, which must settle inside the idle quarter).
*----------------------------------------------------------------------
.subckt vetiq_sgen_wls D L LB CLRB X Y VDDC VSS
XMTN D L X VSS sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMTP D LB X VDDC sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMN1 Y X n1 VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN2 n1 CLRB VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP1 Y X VDDC VDDC sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP2 Y CLRB VDDC VDDC sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMKN X LB k VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMKNA k Y VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMKP X L k VDDC sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMKPA k Y VDDC VDDC sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends vetiq_sgen_wls

*----------------------------------------------------------------------
* Word bit to an MSB data line.
*----------------------------------------------------------------------
.subckt vetiq_sgen_wlm D L LB CLRB OUT VDDC VDDL VSS
XL D L LB CLRB X Y VDDC VSS vetiq_sgen_wl
* MSB line: 16 data-switch gates (2 x 8 fingers of 3 um) + 74 fF of wire, about 0.17 pF
XMND OUT Y VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMPD OUT Y VDDL VDDL sky130_fd_pr__pfet_01v8 W=6 L=0.15 nf=2 ad=0.87 as=1.74 pd=0.58 ps=7.16
.ends vetiq_sgen_wlm

*----------------------------------------------------------------------
* Word bit to an LSB data line.
*----------------------------------------------------------------------
.subckt vetiq_sgen_wll D L LB CLRB OUT VDDC VDDL VSS
XL D L LB CLRB X Y VDDC VSS vetiq_sgen_wl
* LSB line: 2 data-switch gates + 30 fF of wire
XMND OUT Y VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPD OUT Y VDDL VDDL sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
.ends vetiq_sgen_wll

*----------------------------------------------------------------------
* Sign select of one line pair: Y = A.B, into two AOI22 select inputs (about 0.16 pF);
* it must settle inside the idle quarter in which the strobe opens the latch. On VDDL
* and with a firm output (8/12 um, was 4/8 on VDDC): the sign gates' outputs swing
* under the select devices next to them and lifted the select nets to 2.10 V at
* ff_cold. (n 12 / p 8 um, so that a select falls faster than the other rises, left
* the rising select 18 ps before the next R pulse at ss_hot: not kept.)
*----------------------------------------------------------------------
.subckt vetiq_sgen_and A B Y VDDC VSS
XMN1 yb A n1 VSS sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMN2 n1 B VSS VSS sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMP1 yb A VDDC VDDC sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMP2 yb B VDDC VDDC sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMNO Y yb VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.16
XMPO Y yb VDDC VDDC sky130_fd_pr__pfet_01v8 W=12 L=0.15 nf=2 ad=1.74 as=3.48 pd=0.58 ps=13.16
* wire estimate (to two AOI22s)
CwY Y VSS 4f
.ends vetiq_sgen_and

*----------------------------------------------------------------------
* Load strobe of one axis's word store: L = W.R, one CK period (R is a retimed
* quarter's chain output Q: the axis's idle quarter), once a frame (W).
*----------------------------------------------------------------------
.subckt vetiq_sgen_strobe W R L LB VDDC VSS
XMN1 LB R n1 VSS sky130_fd_pr__nfet_01v8 W=2.52 L=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XMN2 n1 W VSS VSS sky130_fd_pr__nfet_01v8 W=2.52 L=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XMP1 LB R VDDC VDDC sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMP2 LB W VDDC VDDC sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMNL L LB VSS VSS sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMPL L LB VDDC VDDC sky130_fd_pr__pfet_01v8 W=3.36 L=0.15 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
* wire estimates (along the axis's 16 latches)
CwL L VSS 8f
CwLB LB VSS 8f
.ends vetiq_sgen_strobe

*----------------------------------------------------------------------
* Sign strobe of one axis: L = W.!S = !(WB + S), open from the fall of the slave node S of
* the axis's idle-quarter flip-flop (a pass gate after CK), one CK period, once a frame:
* the sign and "loaded" latches then settle well inside the idle quarter.
*----------------------------------------------------------------------
.subckt vetiq_sgen_strobes WB S L LB VDDC VSS
XMNA L S VSS VSS sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMNB L WB VSS VSS sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMPB L WB p1 VDDC sky130_fd_pr__pfet_01v8 W=5.04 L=0.15 nf=2 ad=0.7308 as=1.4616 pd=0.58 ps=6.2
XMPA p1 S VDDC VDDC sky130_fd_pr__pfet_01v8 W=5.04 L=0.15 nf=2 ad=0.7308 as=1.4616 pd=0.58 ps=6.2
XMNL LB L VSS VSS sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMPL LB L VDDC VDDC sky130_fd_pr__pfet_01v8 W=3.36 L=0.15 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
* wire estimates
CwL L VSS 4f
CwLB LB VSS 4f
.ends vetiq_sgen_strobes

*----------------------------------------------------------------------
* Dummy gate load equal to a strobe NAND2 input, on the quarters without a strobe.
*----------------------------------------------------------------------
.subckt vetiq_sgen_dload A VDDC VSS
XMN VSS A VSS VSS sky130_fd_pr__nfet_01v8 W=2.52 L=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XMP VDDC A VDDC VDDC sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
.ends vetiq_sgen_dload

*----------------------------------------------------------------------
* Dummy load close to a retiming flip-flop's D input (its master node's inverter), on
* Q0, which feeds no flip-flop.
*----------------------------------------------------------------------
.subckt vetiq_sgen_dloadff A VDDF VSS
XMN VSS A VSS VSS sky130_fd_pr__nfet_01v8 W=2.52 L=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XMP VDDF A VDDF VDDF sky130_fd_pr__pfet_01v8 W=4.2 L=0.15 nf=2 ad=0.609 as=1.218 pd=0.58 ps=5.36
.ends vetiq_sgen_dloadff

*----------------------------------------------------------------------
* Dummy gate load equal to a sign-strobe NOR2 input, on S0 and S3.
*----------------------------------------------------------------------
.subckt vetiq_sgen_dloads A VDDF VSS
XMN VSS A VSS VSS sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMP VDDF A VDDF VDDF sky130_fd_pr__pfet_01v8 W=5.04 L=0.15 nf=2 ad=0.7308 as=1.4616 pd=0.58 ps=6.2
.ends vetiq_sgen_dloads

*----------------------------------------------------------------------
* Frame flip-flop on the rising edge of C (P270), CB = !C: Q = D.
*----------------------------------------------------------------------
.subckt vetiq_sgen_pff D C CB Q VDDC VSS
XMT1N D CB M VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMT1P D C M VDDC sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN1 MB M VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP1 MB M VDDC VDDC sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMK1N M C k1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMK1NA k1 MB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMK1P M CB k1 VDDC sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMK1PA k1 MB VDDC VDDC sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMT2N MB C S VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMT2P MB CB S VDDC sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN2 Q S VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP2 Q S VDDC VDDC sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMK2N S CB k2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMK2NA k2 Q VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMK2P S C k2 VDDC sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMK2PA k2 Q VDDC VDDC sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends vetiq_sgen_pff

*----------------------------------------------------------------------
* Frame flip-flop with set: as vetiq_sgen_pff, Q = 1 while SET = 1 (master and slave
* both forced, so no state left from before EN = 0 survives its release).
*----------------------------------------------------------------------
.subckt vetiq_sgen_pffs D C CB SET Q VDDC VSS
XMT1N D CB M VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMT1P D C M VDDC sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* MB = !(M + SET): SET = 1 (EN = 0) forces MB low, so Q = 1 through the slave, which
* is open while the divider holds P270 high
XMN1 MB M VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN1S MB SET VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP1 MB M p1 VDDC sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMP1S p1 SET VDDC VDDC sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMK1N M C k1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMK1NA k1 MB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMK1P M CB k1 VDDC sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMK1PA k1 MB VDDC VDDC sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMT2N MB C S VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMT2P MB CB S VDDC sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN2 Q S VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP2 Q S VDDC VDDC sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMK2N S CB k2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMK2NA k2 Q VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMK2P S C k2 VDDC sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMK2PA k2 Q VDDC VDDC sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends vetiq_sgen_pffs

*----------------------------------------------------------------------
* Small inverter (frame logic, phase loads).
*----------------------------------------------------------------------
.subckt vetiq_sgen_inv1 A Y VDDC VSS
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP Y A VDDC VDDC sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends vetiq_sgen_inv1

*----------------------------------------------------------------------
* Inverter, twice the small one.
*----------------------------------------------------------------------
.subckt vetiq_sgen_inv2 A Y VDDC VSS
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP Y A VDDC VDDC sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
.ends vetiq_sgen_inv2

*----------------------------------------------------------------------
* Inverter for the clear net (32 latch gates).
*----------------------------------------------------------------------
.subckt vetiq_sgen_inv4 A Y VDDC VSS
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP Y A VDDC VDDC sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends vetiq_sgen_inv4

*----------------------------------------------------------------------
* Small NOR2 (frame window W).
*----------------------------------------------------------------------
.subckt vetiq_sgen_nor2s A B Y VDDC VSS
XMNA Y A VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNB Y B VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPB Y B p1 VDDC sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMPA p1 A VDDC VDDC sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
.ends vetiq_sgen_nor2s

*======================================================================
* The block
*======================================================================
.subckt vetiq_sgen VDDC VSS CK EN P0 P90 P180 P270 CKR SI SQ IW0 IW1 IW2 IW3 IW4 IW5
+ IW6 IW7 IW8 IW9 IW10 IW11 IW12 IW13 QW0 QW1 QW2 QW3 QW4 QW5 QW6 QW7 QW8 QW9 QW10 QW11
+ QW12 QW13 IP IN QP QN IM0 IM1 IM2 IM3 IM4 IM5 IM6 IL0 IL1 IL2 IL3 IL4 IL5 IL6 QM0 QM1
+ QM2 QM3 QM4 QM5 QM6 QL0 QL1 QL2 QL3 QL4 QL5 QL6

* ---- local supply VDDF of the seed and retiming flip-flops: RC low-pass, 20 ohm
* (res_generic_po 12 x 5 um) and 1 nF (nfet_01v8 gate, 3968 x 6 x 5 um, 0.119 mm2), a
* 20 ns pole: the 27.12 MHz ripple reaches them at about a quarter of its amplitude.
* Tried in the fourth cut (R-8): 80 ohm, VDDF 85 mV under VDDC, held R, RS and RT
* under 1.96 V at ff_cold (scripts/sgen_nodes.py) but cost 29 ps of the line flip-flop's
* setup time and 27 to 31 ps of its CK -> R at ss_cold and ss_cold_159
* (bench/blocks/sgen_ff_setup.sp) and narrowed the pulses at ss_hot to 20.52-22.15 %
* (block bench; third cut 22.55-23.50 %): R's lower high level slows the sign gates'
* nMOS, on the line's rising edge
XRF VDDC VDDF sky130_fd_pr__res_generic_po w=12 l=5
XCF VSS VDDF VSS VSS sky130_fd_pr__nfet_01v8 W=6 L=5 nf=1 ad=0 as=0 pd=0 ps=0 m=3968
* bleed while EN = 0 (CLR = 1): 1.58 kohm of poly, about the flip-flops' running
* current, so that VDDF sits at its drop from the operating point on (with no current
* there it starts at VDDC, and the flip-flops' first kicks came on 1.98 V)
XRBF VDDF rbf sky130_fd_pr__res_generic_po w=1 l=33
XMBF rbf CLR VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* ---- local supply VDDL of the sign gates, select gates, line drivers and data-line
* drivers: 30 ohm (res_generic_po 8 x 5 um) and 670 pF (2646 x 6 x 5 um, 0.079 mm2),
* a 20 ns pole. The running drivers draw about 2 mA (tt), so VDDL sits about 60 mV
* (tt) to 75 mV (ff_cold) under VDDC: room under 1.98 V for the kicks of the drivers'
* gate-drain charge (R-8)
XRL VDDC VDDL sky130_fd_pr__res_generic_po w=8 l=5
XCL VSS VDDL VSS VSS sky130_fd_pr__nfet_01v8 W=6 L=5 nf=1 ad=0 as=0 pd=0 ps=0 m=2646
* bleed of an axis while it is not loaded (ZIY, ZQY = 1: EN = 0 and until its first
* load): 1.44 kohm of poly, about the axis's running current, so that VDDL is already
* down when the first pulses start (without it VDDL sat at VDDC then, and the first
* pulses' lines reached 2.025 V at ff_cold); about 2 x 1.1 mA at tt while EN = 0
XRBI VDDL rbi sky130_fd_pr__res_generic_po w=1 l=30
XMBI rbi ZIY VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRBQ VDDL rbq sky130_fd_pr__res_generic_po w=1 l=30
XMBQ rbq ZQY VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---- seed and retiming chain. No decode gate: the seed flip-flop FS samples P270
* itself, which is high from after CK edge 4n+3 to after edge 4n+5 and settles one of
* the divider's fast-settling paths (a TSPC output's quick edge, or two inverters
* after the slow one), about 0.3 ns before the edge at ss_cold (architecture, Timing).
* RS is high in slots 0 and 1; the seed NOR(SS, Q1) = RS.!Q1 is high in slot 0 only
* (F1 takes it at the edge that starts slot 1 and its Q1 then ends it; the fourth cut
* used a second seed flip-flop FT, RS.!RT). Its token runs through the four line
* flip-flops F1, F2, F3, F0 (D = the previous one's Q), each high for exactly one CK
* period in its slot. The chain is open (F0 feeds nothing): the divider refreshes it
* every carrier cycle and a disturbed state leaves within six CK periods. Q0, Q2 and
* Q3 carry a dummy of the seed gate's input, so the four Q (and R) are loaded alike.
XFS P270 CK RS SS VDDF VSS vetiq_sgen_sff
XSD SS Q1 SD VDDF VSS vetiq_sgen_nor2f
XDN0 Q0 VDDF VSS vetiq_sgen_dloadnor
XDN2 Q2 VDDF VSS vetiq_sgen_dloadnor
XDN3 Q3 VDDF VSS vetiq_sgen_dloadnor
* equal loads on the phases: P270 carries FS's D, the others a dummy of it
XDP0 P0 VDDF VSS vetiq_sgen_dloadsff
XDP90 P90 VDDF VSS vetiq_sgen_dloadsff
XDP180 P180 VDDF VSS vetiq_sgen_dloadsff
* retiming on CK: Rs is high in slot s (s = 0..3), exactly one CK period; Ss = !Rs
XF1 SD CK R1 Q1 S1 VDDF VSS vetiq_sgen_rff
XF2 Q1 CK R2 Q2 S2 VDDF VSS vetiq_sgen_rff
XF3 Q2 CK R3 Q3 S3 VDDF VSS vetiq_sgen_rff
XF0 Q3 CK R0 Q0 S0 VDDF VSS vetiq_sgen_rff
* Q0 feeds no flip-flop: a dummy D load; S0 and S3 feed no sign strobe: dummy loads
XDR0 Q0 VDDF VSS vetiq_sgen_dloadff
XDS0 S0 VDDF VSS vetiq_sgen_dloads
XDS3 S3 VDDF VSS vetiq_sgen_dloads
* wire estimate (CK spine to the four flip-flops)
Cwck CK VSS 8f

* ---- sign exchange and drivers: IP = !SI.R1 + SI.R3, IN = !SI.R3 + SI.R1,
* QP = !SQ.R0 + SQ.R2, QN = !SQ.R2 + SQ.R0 (unsigned: IP slot 1, QN 2, IN 3, QP 0)
XAIP SIN R1 SIS R3 IPB VDDL VSS vetiq_sgen_aoi
XAIN SIN R3 SIS R1 INB VDDL VSS vetiq_sgen_aoi
XAQP SQN R0 SQS R2 QPB VDDL VSS vetiq_sgen_aoi
XAQN SQN R2 SQS R0 QNB VDDL VSS vetiq_sgen_aoi
XDIP IPB IP VDDL VSS vetiq_sgen_drv
XDIN INB IN VDDL VSS vetiq_sgen_drv
XDQP QPB QP VDDL VSS vetiq_sgen_drv
XDQN QNB QN VDDL VSS vetiq_sgen_drv

* ---- EN: CLR = !EN, CLRB = EN (buffered)
XE1 EN CLR VDDC VSS vetiq_sgen_inv2
XE2 CLR CLRB VDDC VSS vetiq_sgen_inv4
* wire estimate
CwCLRB CLRB VSS 10f

* ---- frame window W = "CKR has fallen": CKR sampled on P270's rise (about 1 ns
* from CKR's own edges at every corner), W = C2.!C1 for one carrier cycle
XPB P270 P270B VDDC VSS vetiq_sgen_inv1
XPC P270B P270C VDDC VSS vetiq_sgen_inv1
* equal loads on the other phases
XPD0 P0 pd0 VDDC VSS vetiq_sgen_inv1
XPD1 P90 pd1 VDDC VSS vetiq_sgen_inv1
XPD2 P180 pd2 VDDC VSS vetiq_sgen_inv1
XC1 CKR P270C P270B CLR C1 VDDC VSS vetiq_sgen_pffs
XC2 C1 P270C P270B C2 VDDC VSS vetiq_sgen_pff
XC2N C2 C2B VDDC VSS vetiq_sgen_inv1
XW C2B C1 W VDDC VSS vetiq_sgen_nor2s

* ---- load strobes. Magnitude: I in slot 2 (L = W.Q2), Q in slot 1 (W.Q1), so the data
* lines change after the axis's previous pulse has ended at the array. Sign and
* "loaded": the same slots, opened from the slave node's fall (W.!S2, W.!S1), so the
* select gates settle while both of the axis's R inputs are low. Dummy loads on Q0, Q3.
* Open (R-8): LI and LQ reach 2.013 V at ff_cold (the output inverter's gate-drain
* kick as LB rises), W 2.007 V (third cut; on VDDC, which is 1.98 V there).
XWB W WB VDDC VSS vetiq_sgen_inv1
XSTI W Q2 LI LIB VDDC VSS vetiq_sgen_strobe
XSTQ W Q1 LQ LQB VDDC VSS vetiq_sgen_strobe
XSSI WB S2 LSI LSIB VDDC VSS vetiq_sgen_strobes
XSSQ WB S1 LSQ LSQB VDDC VSS vetiq_sgen_strobes
XDL0 Q0 VDDC VSS vetiq_sgen_dload
XDL3 Q3 VDDC VSS vetiq_sgen_dload

* ---- sign and "loaded" latches; selects forced low (lines off) until the first load
XSI SI LSI LSIB CLRB SIX SIY VDDC VSS vetiq_sgen_wls
XZI VDDC LSI LSIB CLRB ZIX ZIY VDDC VSS vetiq_sgen_wls
XSIS SIX ZIX SIS VDDL VSS vetiq_sgen_and
* SIN from !SIX through one small inverter (third cut: from the latch's NAND output SIY,
* about 100 ps after SIX): at a change of SI both selects are high for an inverter's
* delay only, and SIN's fall comes earlier in the idle quarter
XSIXB SIX SIXB VDDC VSS vetiq_sgen_inv2
XSIN SIXB ZIX SIN VDDL VSS vetiq_sgen_and
XSQ SQ LSQ LSQB CLRB SQX SQY VDDC VSS vetiq_sgen_wls
XZQ VDDC LSQ LSQB CLRB ZQX ZQY VDDC VSS vetiq_sgen_wls
XSQS SQX ZQX SQS VDDL VSS vetiq_sgen_and
XSQXB SQX SQXB VDDC VSS vetiq_sgen_inv2
XSQN SQXB ZQX SQN VDDL VSS vetiq_sgen_and

* ---- word store: IW0..6 -> IL0..6 (LSB), IW7..13 -> IM0..6 (MSB); Q likewise
XWI0 IW0 LI LIB CLRB IL0 VDDC VDDL VSS vetiq_sgen_wll
XWI1 IW1 LI LIB CLRB IL1 VDDC VDDL VSS vetiq_sgen_wll
XWI2 IW2 LI LIB CLRB IL2 VDDC VDDL VSS vetiq_sgen_wll
XWI3 IW3 LI LIB CLRB IL3 VDDC VDDL VSS vetiq_sgen_wll
XWI4 IW4 LI LIB CLRB IL4 VDDC VDDL VSS vetiq_sgen_wll
XWI5 IW5 LI LIB CLRB IL5 VDDC VDDL VSS vetiq_sgen_wll
XWI6 IW6 LI LIB CLRB IL6 VDDC VDDL VSS vetiq_sgen_wll
XWI7 IW7 LI LIB CLRB IM0 VDDC VDDL VSS vetiq_sgen_wlm
XWI8 IW8 LI LIB CLRB IM1 VDDC VDDL VSS vetiq_sgen_wlm
XWI9 IW9 LI LIB CLRB IM2 VDDC VDDL VSS vetiq_sgen_wlm
XWI10 IW10 LI LIB CLRB IM3 VDDC VDDL VSS vetiq_sgen_wlm
XWI11 IW11 LI LIB CLRB IM4 VDDC VDDL VSS vetiq_sgen_wlm
XWI12 IW12 LI LIB CLRB IM5 VDDC VDDL VSS vetiq_sgen_wlm
XWI13 IW13 LI LIB CLRB IM6 VDDC VDDL VSS vetiq_sgen_wlm
XWQ0 QW0 LQ LQB CLRB QL0 VDDC VDDL VSS vetiq_sgen_wll
XWQ1 QW1 LQ LQB CLRB QL1 VDDC VDDL VSS vetiq_sgen_wll
XWQ2 QW2 LQ LQB CLRB QL2 VDDC VDDL VSS vetiq_sgen_wll
XWQ3 QW3 LQ LQB CLRB QL3 VDDC VDDL VSS vetiq_sgen_wll
XWQ4 QW4 LQ LQB CLRB QL4 VDDC VDDL VSS vetiq_sgen_wll
XWQ5 QW5 LQ LQB CLRB QL5 VDDC VDDL VSS vetiq_sgen_wll
XWQ6 QW6 LQ LQB CLRB QL6 VDDC VDDL VSS vetiq_sgen_wll
XWQ7 QW7 LQ LQB CLRB QM0 VDDC VDDL VSS vetiq_sgen_wlm
XWQ8 QW8 LQ LQB CLRB QM1 VDDC VDDL VSS vetiq_sgen_wlm
XWQ9 QW9 LQ LQB CLRB QM2 VDDC VDDL VSS vetiq_sgen_wlm
XWQ10 QW10 LQ LQB CLRB QM3 VDDC VDDL VSS vetiq_sgen_wlm
XWQ11 QW11 LQ LQB CLRB QM4 VDDC VDDL VSS vetiq_sgen_wlm
XWQ12 QW12 LQ LQB CLRB QM5 VDDC VDDL VSS vetiq_sgen_wlm
XWQ13 QW13 LQ LQB CLRB QM6 VDDC VDDL VSS vetiq_sgen_wlm
.ends vetiq_sgen
