* vetiq_sgen -- 25 % pulse generator, sign exchange, line drivers and word store of
*               VETIQ (third cut; SKY130, VDDC domain)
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
*  FT delays FS by one CK period, and NOR(!RS, RT) = RS.!RT is a one-slot token (slot
*  0). The token runs through four identical line flip-flops F1 -> F2 -> F3 -> F0 on
*  CK (D = the previous one's R), so Rs is high in slot s for exactly one CK period and
*  every line edge is a CK edge plus one flip-flop, one sign gate and one driver. The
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
*  Supply. The seed and line flip-flops run on VDDF (VDDC through 20 ohm and 1 nF);
*  the sign gates, the select gates, the line drivers and the data-line drivers on
*  VDDL (VDDC through 30 ohm and 670 pF), about 60 mV (tt) to 75 mV (ff_cold) under
*  VDDC with the lines running. Both filters have a 20 ns pole, so each stage sees
*  about a quarter of a 27.12 MHz ripple; VDDL's drop leaves room under 1.98 V for
*  the drivers' gate-drain kicks (R-8), and a bleed an axis, on while the axis is not
*  loaded, holds that drop before the first pulse too.
*
* Size: 660 MOS instances, literal sizes (each filter capacitor is one instance, m =
* 3968 and m = 2646 of 6 x 5 um: 0.198 mm2 of gate, second cut 0.060 mm2); word store
* 28 x 12 + 4 x 10 = 376 (first cut 672). CK input: the gates of four line flip-flops
* and two seed flip-flops, about 48 um of gate (about 0.08 pF; first cut 38 fF).
*
* Simulated (schematic; block bench `make sgen-margins`: bench/blocks/sgen_timing.sp with the
* real clkbuf, div4 and array, vetiq_core's wire estimates, words through kit cells,
* and bench/blocks/sgen_ff_setup.sp for the flip-flop's setup and hold; crossings at half the
* corner's nominal VDDC; figures: tt / ss_hot / ss_cold / ff_cold):
*   line flip-flop setup (10 % push-out) 93 / 131 / 156 / 64 ps; hold 20 / 19 / 36 / 14 ps
*   setup margin (worst of the seed's P270 and the chain's D nets) 262 / 132 / 100 /
*     349 ps; hold margin 83 / 137 / 115 / 57 ps
*   load strobes: W settled 855 / 697 / 639 / 927 ps before and held 283 / 477 / 460 /
*     191 ps after the R pulse it gates; words stable >= 5.53 ns around every strobe
*   data lines: >= 152 / 245 / 208 / 110 ps after the axis's previous pulse ends and
*     >= 356 / 260 / 214 / 387 ps before its next one starts; sign selects >= 235 /
*     87 / 48 / 212 ps from the R edges around them
*   pulse width 24.05-24.21 / 22.55-23.50 (FAILS) / 25.38-26.41 / 25.04-25.11 % of the
*     carrier period, no glitch; 20-80 % edges rise/fall 57.6/48.4, 77.6/65.1,
*     70.9/57.6, 40.4/34.9 ps; CK -> line rise/fall 406/386, 584/534, 556/571, 276/278
*     ps; skew between the four lines 2.4, 3.7, 2.7, 2.0 ps
*   largest line voltage 1.796 / 1.624 / 1.640 / 1.969 V; data lines 1.789 / 1.609 /
*     1.616 / 1.968 V; across a driver device 1.801 / 1.624 / 1.640 / 1.988 V (FAILS at
*     ff_cold: the driver's gate at a sign change, below)
*   EN = 0: lines below 2 mV, last line fall 1.05 / 1.38 / 1.43 / 0.77 ns after EN
*   power (sgen's VDDC, lines running, words loading) 6.46 / 4.82 / 4.81 / 8.28 mW
*   VDDF (lowest) 1.775 / 1.593 / 1.597 / 1.957 V; VDDL 1.719 / 1.535 / 1.546 / 1.903 V
*   VDDC 1.59 V (ss_cold_159 / ss_hot_159): setup margin 64 / 117 ps, hold 131 / 137
*     ps, data lines >= 217/194 and 255/245 ps, selects >= 17 / 67 ps, width
*     25.47-26.58 (FAILS) / 22.42-23.55 % (FAILS), edges 74.0/59.6 and 79.6/66.7 ps,
*     skew 2.8 / 4.0 ps; last line fall 1.49 / 1.41 ns after EN
*   CK -> line against VDDC (sgen's and clkbuf's supply moved together; CK and line
*     taken at fixed levels), DC +/- 20 mV: tt rise -372, fall -335 ps/V; ss_cold rise
*     -841, fall -895 ps/V. At 27.12 MHz (20 mV sine on VDDC, fit over two ripple
*     periods): tt rise 122, fall 110 ps/V; ss_cold rise 263, fall 272 ps/V (budgets
*     250 and 300; second cut 227/156 and 461/448)
*   crossing tt_vddc_hi (VDDC 1.98 V, VDD 1.62 V; the same bench, scripts/sgen_margins.py
*     --corners tt_vddc_hi): line 1.968 V, data lines 1.963 V, across a driver device
*     1.968 V (second cut 2.026, 2.047, 2.153 V); width 24.01-24.10 %, setup and hold
*     margins 302 / 69 ps; the other four crossings not run on this cut
* Open: pulse width at ss_hot (22.55-23.50 %) and at VDDC 1.59 V: the hot-cold spread
*   (ss_hot to ss_cold 3.9 % of the carrier against a 3 % window) grew with VDDL's
*   drop, which slows the rise at hot most; the first pulse after a sign change is
*   about 0.8 % wider than the rest. The driver's gate at a sign change (1.988 V at
*   ff_cold): both selects are high for about 100 ps and the rising select lifts the
*   floating output. Inner nodes over 1.98 V at ff_cold (block bench, the nodes it
*   saves; second cut alike): the line flip-flops' slave node 2.18 V (see the
*   flip-flop), the seed gate's output 2.15 V, RS 2.03 V, R 2.02 V, the strobes 2.01 V
*   (this bench ran with clkbuf's third cut, whose CK reached 2.05 V; the fourth cut's
*   CK stays at or under 1.919 V, bench/blocks/clkbuf_supply.sp). Not run: mismatch,
*   layout.

*----------------------------------------------------------------------
* Retiming flip-flop, one per quarter (four alike), rising edge of CK, no reset:
* R = D sampled on CK's rise, S = !R (the slave node). Master-slave with transmission
* gates and clocked keepers. The slave gate's nMOS, on CK itself, passes MB's fall to S:
* R's rise (a line's rising edge) follows CK by one pass gate and one inverter.
*----------------------------------------------------------------------
.subckt vetiq_sgen_rff D CK R S VDDF VSS
* local CK inverter: each of the four flip-flops loads CK alike
XMN0 CKB CK VSS VSS sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMP0 CKB CK VDDF VDDF sky130_fd_pr__pfet_01v8 W=3.36 L=0.15 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
* master gate, open while CK is low: D reaches M through one transmission gate
XMT1N D CKB M VSS sky130_fd_pr__nfet_01v8 W=2.52 L=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XMT1P D CK M VDDF sky130_fd_pr__pfet_01v8 W=3.36 L=0.15 nf=2 ad=0.4872 as=0.9744 pd=0.58 ps=4.52
XMN1 MB M VSS VSS sky130_fd_pr__nfet_01v8 W=2.52 L=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XMP1 MB M VDDF VDDF sky130_fd_pr__pfet_01v8 W=4.2 L=0.15 nf=2 ad=0.609 as=1.218 pd=0.58 ps=5.36
* master keeper (clocked, no ratio fight): on while CK is high
XMK1N M CK k1n VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMK1NA k1n MB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMK1P M CKB k1p VDDF sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMK1PA k1p MB VDDF VDDF sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* slave gate: its pMOS on CKB, its nMOS on CKBB (a local inverter on VDDF, below):
* the nMOS passes MB's fall (the line's rising edge). On CK itself (second cut) its
* pass strength followed CK's swing, the unfiltered VDDC (176 ps/V of the R edges at
* 27.12 MHz at ss_cold). Open (R-8): as CKB rises at CK's fall, this pMOS's
* gate-drain charge lifts a high S to 2.18 V at ff_cold before the 0.42 um keeper
* holds it (second cut 2.17 V)
XMT2N MB CKBB S VSS sky130_fd_pr__nfet_01v8 W=2.52 L=0.15 nf=2 ad=0.3654 as=0.7308 pd=0.58 ps=3.68
XMT2P MB CKB S VDDF sky130_fd_pr__pfet_01v8 W=8.4 L=0.15 nf=4 ad=1.218 as=1.827 pd=1.16 ps=5.94
* output inverter: drives two AOI22 B inputs (2 x 58 um), one strobe (or dummy)
* gate and the next flip-flop's D
XMN2 R S VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.16
XMP2 R S VDDF VDDF sky130_fd_pr__pfet_01v8 W=16 L=0.15 nf=4 ad=2.32 as=3.48 pd=1.16 ps=9.74
* slave keeper, on while CK is low (its pMOS on CKBB)
XMK2N S CKB k2n VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMK2NA k2n R VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMK2P S CKBB k2p VDDF sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMK2PA k2p R VDDF VDDF sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* CKBB = !CKB on VDDF: the slave's nMOS and keeper pMOS
XMN3 CKBB CKB VSS VSS sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMP3 CKBB CKB VDDF VDDF sky130_fd_pr__pfet_01v8 W=3.36 L=0.15 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
* wire estimates
CwM M VSS 0.5f
CwS S VSS 0.5f
CwR R VSS 3f
.ends vetiq_sgen_rff

*----------------------------------------------------------------------
* Seed flip-flop (FS, FT): R = D sampled on CK's rise, S = !R. Small and lightly
* loaded, so its master settles quickly: the divider-to-CK setup path ends here, not in
* a line flip-flop.
*----------------------------------------------------------------------
.subckt vetiq_sgen_sff D CK R S VDDF VSS
XMN0 CKB CK VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP0 CKB CK VDDF VDDF sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMT1N D CKB M VSS sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMT1P D CK M VDDF sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMN1 MB M VSS VSS sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMP1 MB M VDDF VDDF sky130_fd_pr__pfet_01v8 W=2.52 L=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XMK1N M CK k1n VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMK1NA k1n MB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMK1P M CKB k1p VDDF sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMK1PA k1p MB VDDF VDDF sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMT2N MB CK S VSS sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMT2P MB CKB S VDDF sky130_fd_pr__pfet_01v8 W=2.52 L=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XMN2 R S VSS VSS sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMP2 R S VDDF VDDF sky130_fd_pr__pfet_01v8 W=3.36 L=0.15 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
XMK2N S CKB k2n VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMK2NA k2n R VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMK2P S CK k2p VDDF sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMK2PA k2p R VDDF VDDF sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* wire estimate
CwR R VSS 2f
.ends vetiq_sgen_sff

*----------------------------------------------------------------------
* Seed gate: Y = !(A + B) = RS.!RT, high in slot 0 only; it settles about 0.2 ns after
* CK's edge. Its drive is close to the R inverters that feed the other line flip-flops'
* D: a weak seed (0.84/2.52 um) left F1's master node short of the rail at CK's edge
* and F1's output 35 ps late at ss_cold.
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
* ff_cold with the R device next to Y). n 12 um a device: Y's fall (the line's rise)
* into the 176 um driver; p 64 um a device (was 46), two in series on Y's rise (the
* line's fall)
XMNB1 Y B1 n1 VSS sky130_fd_pr__nfet_01v8 W=12 L=0.15 nf=2 ad=1.74 as=3.48 pd=0.58 ps=13.16
XMNA1 n1 A1 VSS VSS sky130_fd_pr__nfet_01v8 W=12 L=0.15 nf=2 ad=1.74 as=3.48 pd=0.58 ps=13.16
XMNB2 Y B2 n2 VSS sky130_fd_pr__nfet_01v8 W=12 L=0.15 nf=2 ad=1.74 as=3.48 pd=0.58 ps=13.16
XMNA2 n2 A2 VSS VSS sky130_fd_pr__nfet_01v8 W=12 L=0.15 nf=2 ad=1.74 as=3.48 pd=0.58 ps=13.16
XMPA2 Y A2 p1 VDDF sky130_fd_pr__pfet_01v8 W=64 L=0.15 nf=4 ad=9.28 as=13.92 pd=1.16 ps=33.74
XMPB1 p1 B1 VDDF VDDF sky130_fd_pr__pfet_01v8 W=64 L=0.15 nf=4 ad=9.28 as=13.92 pd=1.16 ps=33.74
XMPA1 Y A1 p2 VDDF sky130_fd_pr__pfet_01v8 W=64 L=0.15 nf=4 ad=9.28 as=13.92 pd=1.16 ps=33.74
XMPB2 p2 B2 VDDF VDDF sky130_fd_pr__pfet_01v8 W=64 L=0.15 nf=4 ad=9.28 as=13.92 pd=1.16 ps=33.74
* wire estimate
CwY Y VSS 3f
.ends vetiq_sgen_aoi

*----------------------------------------------------------------------
* Line driver: one inverter into the clock spine. p 140 um (24 fingers) for the rise,
* n 36 um (8 fingers) for the fall.
*----------------------------------------------------------------------
.subckt vetiq_sgen_drv A Y VDDL VSS
* 20-80 % edges <= 60 ps (tt) into about 0.55 pF (63 clock-switch gates, spine
* and wire estimates), on VDDL (about 60 mV under VDDC at tt: pMOS 140 um, was 108,
* keeps the rise edge). The nMOS is small (was 48 um): its delay grows most at hot and
* widens the hot pulses, which the drop on VDDL narrows
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 W=36 L=0.15 nf=8 ad=5.22 as=6.525 pd=2.32 ps=11.9
XMP Y A VDDL VDDL sky130_fd_pr__pfet_01v8 W=140 L=0.15 nf=24 ad=20.3 as=21.99 pd=6.96 ps=19.21
.ends vetiq_sgen_drv

*----------------------------------------------------------------------
* Word-store latch: transparent while L = 1 (one CK period in the axis's idle
* quarter, once a frame), cleared by CLRB = 0 (EN = 0). X = the stored bit, Y = !X;
* both 0 / 1 while cleared.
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
* clocked keeper X = !Y while L = 0 (X = 0 while cleared)
XMKN X LB kn VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMKNA kn Y VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMKP X L kp VDDC sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMKPA kp Y VDDC VDDC sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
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
XMKN X LB kn VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMKNA kn Y VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMKP X L kp VDDC sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMKPA kp Y VDDC VDDC sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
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
* ff_cold.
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
* quarter: the axis's idle quarter), once a frame (W).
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
* R1, which feeds no flip-flop.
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
XMK1N M C k1n VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMK1NA k1n MB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMK1P M CB k1p VDDC sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMK1PA k1p MB VDDC VDDC sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMT2N MB C S VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMT2P MB CB S VDDC sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN2 Q S VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP2 Q S VDDC VDDC sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMK2N S CB k2n VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMK2NA k2n Q VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMK2P S C k2p VDDC sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMK2PA k2p Q VDDC VDDC sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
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
XMK1N M C k1n VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMK1NA k1n MB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMK1P M CB k1p VDDC sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMK1PA k1p MB VDDC VDDC sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMT2N MB C S VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMT2P MB CB S VDDC sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN2 Q S VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP2 Q S VDDC VDDC sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMK2N S CB k2n VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMK2NA k2n Q VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMK2P S C k2p VDDC sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMK2PA k2p Q VDDC VDDC sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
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
* 20 ns pole: the 27.12 MHz ripple reaches them at about a quarter of its amplitude
XRF VDDC VDDF sky130_fd_pr__res_generic_po w=12 l=5
XCF VSS VDDF VSS VSS sky130_fd_pr__nfet_01v8 W=6 L=5 nf=1 ad=0 as=0 pd=0 ps=0 m=3968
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
* RS is high in slots 0 and 1; FT delays it by one CK period; the seed
* NOR(SS, RT) = RS.!RT is high in slot 0 only. Its token runs through the four line
* flip-flops F1, F2, F3, F0 (D = the previous one's R), each high for exactly one CK
* period in its slot. The chain is open (F0 feeds nothing): the divider refreshes it
* every carrier cycle and a disturbed state leaves within six CK periods.
XFS P270 CK RS SS VDDF VSS vetiq_sgen_sff
XFT RS CK RT ST VDDF VSS vetiq_sgen_sff
XSD SS RT SD VDDF VSS vetiq_sgen_nor2f
* equal loads on the phases: P270 carries FS's D, the others a dummy of it
XDP0 P0 VDDF VSS vetiq_sgen_dloadsff
XDP90 P90 VDDF VSS vetiq_sgen_dloadsff
XDP180 P180 VDDF VSS vetiq_sgen_dloadsff
* retiming on CK: Rs is high in slot s (s = 0..3), exactly one CK period; Ss = !Rs
XF1 SD CK R1 S1 VDDF VSS vetiq_sgen_rff
XF2 R1 CK R2 S2 VDDF VSS vetiq_sgen_rff
XF3 R2 CK R3 S3 VDDF VSS vetiq_sgen_rff
XF0 R3 CK R0 S0 VDDF VSS vetiq_sgen_rff
* R0 feeds no flip-flop: a dummy D load; S0 and S3 feed no sign strobe: dummy loads
XDR0 R0 VDDF VSS vetiq_sgen_dloadff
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

* ---- load strobes. Magnitude: I in slot 2 (L = W.R2), Q in slot 1 (W.R1), so the data
* lines change after the axis's previous pulse has ended at the array. Sign and
* "loaded": the same slots, opened from the slave node's fall (W.!S2, W.!S1), so the
* select gates settle while both of the axis's R inputs are low. Dummy loads on R0, R3.
XWB W WB VDDC VSS vetiq_sgen_inv1
XSTI W R2 LI LIB VDDC VSS vetiq_sgen_strobe
XSTQ W R1 LQ LQB VDDC VSS vetiq_sgen_strobe
XSSI WB S2 LSI LSIB VDDC VSS vetiq_sgen_strobes
XSSQ WB S1 LSQ LSQB VDDC VSS vetiq_sgen_strobes
XDL0 R0 VDDC VSS vetiq_sgen_dload
XDL3 R3 VDDC VSS vetiq_sgen_dload

* ---- sign and "loaded" latches; selects forced low (lines off) until the first load
XSI SI LSI LSIB CLRB SIX SIY VDDC VSS vetiq_sgen_wls
XZI VDDC LSI LSIB CLRB ZIX ZIY VDDC VSS vetiq_sgen_wls
XSIS SIX ZIX SIS VDDL VSS vetiq_sgen_and
XSIN SIY ZIX SIN VDDL VSS vetiq_sgen_and
XSQ SQ LSQ LSQB CLRB SQX SQY VDDC VSS vetiq_sgen_wls
XZQ VDDC LSQ LSQB CLRB ZQX ZQY VDDC VSS vetiq_sgen_wls
XSQS SQX ZQX SQS VDDL VSS vetiq_sgen_and
XSQN SQY ZQX SQN VDDL VSS vetiq_sgen_and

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
