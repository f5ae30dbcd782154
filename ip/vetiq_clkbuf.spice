* vetiq_clkbuf -- self-biased inverter clock input buffer (VETIQ, clock path, VDDC)
*
* Pins: VDDC VSS CLKIN CK
*   CLKIN  1735.68 MHz sine, 0.4 V amplitude open circuit behind 50 ohms; AC-coupled by
*          a MIM capacitor, so its DC level is free
*   CK     full-swing clock, in phase with CLKIN (four inversions); only its rising
*          edges are used (div4, sgen's retiming flip-flops and word registers)
* Circuit: MIM coupling cap into a CMOS inverter held at its own trip point by a
* res_high_po feedback resistor, then three inverters up to the CK load. The first
* three stages run from a local supply vf, VDDC through an RC low-pass (two parallel
* res_high_po, about 65 ohm, into 204 pF of MOS capacitance): tau about 13 ns, so the
* 27.12 MHz ripple reaches them at about 0.4 of its size. The last stage, which carries
* most of the current (CK's load), stays on VDDC with a wide pull-up for a fast rising
* edge. The bias loop's pole is the first inverter's output resistance with the MIM,
* so it crosses unity near gm1/(2 pi Cc); the next pole, at node b, is above 1 GHz.
* Budget: <= 2.5 mW; loop phase margin >= 60 deg; start-up <= 1000 ns; CK from 0.4 V
* at every corner and at VDDC 1.59 V at ss_cold and ss_hot; the ripple row's part,
* CLKIN zero crossing -> CK rising edge, <= 250 ps/V at ss_cold and <= 150 ps/V at
* tt at 27.12 MHz (architecture, Supply ripple; second cut -510 and -190 ps/V).
* vetiq_clkbuf_core brings the loop's two ends out (A: cap and resistor, G:
* inverter gate) so the bench can open it; vetiq_clkbuf ties them.
*
* Third cut (ripple row, attempt 2): each CMOS stage's delay moves by about -1.5 /V of
* itself at ss_cold (docs/design-notes.md), so shorter chains alone cannot reach
* 250 ps/V, and a
* rising-delay stage or a current-defined front end needs a supply-independent
* reference that this block has no pin for. The filter divides the slope of every stage
* on vf by |H(27.12 MHz)| at every corner with no new bias, start-up or slow edge;
* its cost is area (26,000 um2 of MOS gate) and about 20 mV of DC drop on vf. The
* output stage is left on VDDC because filtering its 0.35 mA as well would double the
* capacitance for about the same figure (docs/design-notes.md); its pull-up is 30 um
* (was 20) to shorten the edge the divider and sgen use. The filter does not act at
* DC: the delay's slope against a slow VDDC change stays near -460 ps/V at ss_cold.
*
* Simulated (schematic with junction areas and the wire estimates below; CK loaded
* by vetiq_div4 (EN = 0) plus 100 fF; 0.4 V input unless stated). Deck bench/clkbuf.sp
* (signoff sim ... clkbuf --samples 0) at each corner:
*   corner   phase margin  crossover  start-up  CK delay  27.12 MHz ripple  0.2 V input
*   tt       90.4 deg      300 MHz    83.0 ns   183.5 ps   79 ps/V          CK 1.90 V swing
*   ss_hot   87.3 deg      206 MHz    92.2 ns   257.0 ps  114 ps/V          CK 1.72 V swing
*   ss_cold  91.0 deg       57 MHz   106.0 ns   294.7 ps  183 ps/V          NO CK (18 mV)
*   ff_cold  96.3 deg      353 MHz    76.6 ns   121.7 ps   54 ps/V          CK 2.07 V swing
*   Delay: CLKIN rising zero crossing -> CK rising through VDDC / 2, mean of 64 CK
*   periods. Ripple: 30 mV 27.12 MHz on VDDC, the delay's 27.12 MHz component, peak
*   / 30 mV; its phase is 131-134 deg against the ripple at every corner (the delay
*   falls as VDDC rises, lagged by the filter). Second cut: 510 ps/V at ss_cold and
*   190 ps/V at tt (DC steps, which then equal the 27.12 MHz figure).
*   Start-up: VDDC ramp 0 -> vdd in 100 ns with the clock running, to full-swing CK
*   (10 % and 90 % of the instantaneous VDDC in every later period).
*   Loop gain: .ac, loop opened by 1 MH between A and G, test signal into G through 1 F.
*   More figures, from block benches kept in the repository (scripts/slopes.py on
*   bench/blocks/slopes.sp; scripts/cross.py on this bench and bench/blocks/div4_start.sp):
*   slopes (whole core: CK loaded by div4, sgen and its wire): CK delay 280.7 ps,
*     27.12 MHz 173 ps/V, DC slope -459 ps/V at ss_cold; 175.6 ps, 75 ps/V, -183 ps/V
*     at tt
*   cross (this bench on VDDC): margin 89.7-94.4 deg, start-up 76.6-91.0 ns,
*     27.12 MHz 49-124 ps/V at ff_hot_lv, tt_rc_high, tt_rc_low, tt_vddc_lo
*     (VDDC 1.62 V, 124 ps/V) and tt_vddc_hi
*   supply (bench/blocks/clkbuf_supply.sp, VDDC -/+ 20 mV, load as in the clkbuf bench):
*     ss_cold_159 and ss_hot_159 (VDDC 1.59 V): CK -0.05 V to above VDDC at 1.57 V;
*     drop on vf 10-16 mV there (1.57-1.61 V), 20-22 mV at tt, 25-27 mV at ff_cold;
*     supply power with the divider's clock load 0.79-0.96 mW there, 1.32-1.43 mW at
*     tt, 1.87-2.01 mW at ff_cold (1.96-2.00 V). CK's high level shows a bump of up to
*     75 mV over VDDC as its fall begins (the output stage's gate-drain coupling; the
*     second cut's header shows it too: CK to 1.86 V on 1.80 V at tt).
* Open: 0.2 V input at ss_cold (no CK, as in both earlier cuts), mismatch, noise
* (.noise not run; the filter adds no slow edge), layout.
*
.subckt vetiq_clkbuf_core VDDC VSS CLKIN A G CK
* local supply vf for the first three stages: R, one res_high_po 5.73 x 1.5 um,
* about 160 ohm (a short strip is mostly its contacts' resistance; third cut: two
* 5.73 x 1 um in parallel, about 65 ohm). With C below, tau about 33 ns and
* |H(27.12 MHz)| about 0.18 (third cut 0.4). Its drop is largest at ff_cold (about
* 75 mV), where it keeps the stages' outputs, which ring about 60 mV over their
* supply as they begin to fall, under 1.98 V; the wider first and second stages
* below pay it back at the 1.59 V trough (vf_drop_mv of bench/blocks/clkbuf_supply.sp)
XRF0 VDDC vf VSS sky130_fd_pr__res_high_po_5p73 L=1.5
* C: 13 nfet_01v8 MOS capacitors, gate on vf, 100 x 20 um each (about 15.7 pF at the
* thin oxide's 7.9 fF/um2; L = 20 um is the model's longest), 204 pF (with R above:
* tau about 33 ns). Also the three stages' local decoupling at 1.7 GHz.
* In layout a MIM over these can add capacitance in the same area
XCF0 VSS vf VSS VSS sky130_fd_pr__nfet_01v8 W=100 L=20 nf=10 ad=14.50 as=17.40 pd=2.90 ps=23.48
XCF1 VSS vf VSS VSS sky130_fd_pr__nfet_01v8 W=100 L=20 nf=10 ad=14.50 as=17.40 pd=2.90 ps=23.48
XCF2 VSS vf VSS VSS sky130_fd_pr__nfet_01v8 W=100 L=20 nf=10 ad=14.50 as=17.40 pd=2.90 ps=23.48
XCF3 VSS vf VSS VSS sky130_fd_pr__nfet_01v8 W=100 L=20 nf=10 ad=14.50 as=17.40 pd=2.90 ps=23.48
XCF4 VSS vf VSS VSS sky130_fd_pr__nfet_01v8 W=100 L=20 nf=10 ad=14.50 as=17.40 pd=2.90 ps=23.48
XCF5 VSS vf VSS VSS sky130_fd_pr__nfet_01v8 W=100 L=20 nf=10 ad=14.50 as=17.40 pd=2.90 ps=23.48
XCF6 VSS vf VSS VSS sky130_fd_pr__nfet_01v8 W=100 L=20 nf=10 ad=14.50 as=17.40 pd=2.90 ps=23.48
XCF7 VSS vf VSS VSS sky130_fd_pr__nfet_01v8 W=100 L=20 nf=10 ad=14.50 as=17.40 pd=2.90 ps=23.48
XCF8 VSS vf VSS VSS sky130_fd_pr__nfet_01v8 W=100 L=20 nf=10 ad=14.50 as=17.40 pd=2.90 ps=23.48
XCF9 VSS vf VSS VSS sky130_fd_pr__nfet_01v8 W=100 L=20 nf=10 ad=14.50 as=17.40 pd=2.90 ps=23.48
XCF10 VSS vf VSS VSS sky130_fd_pr__nfet_01v8 W=100 L=20 nf=10 ad=14.50 as=17.40 pd=2.90 ps=23.48
XCF11 VSS vf VSS VSS sky130_fd_pr__nfet_01v8 W=100 L=20 nf=10 ad=14.50 as=17.40 pd=2.90 ps=23.48
XCF12 VSS vf VSS VSS sky130_fd_pr__nfet_01v8 W=100 L=20 nf=10 ad=14.50 as=17.40 pd=2.90 ps=23.48
* coupling MIM, 14 x 14 um = 0.40 pF (2.06 fF/um2). It also sets the bias loop's
* speed: the first inverter's gm charging it gives the crossover (gm/2 pi Cc), so
* it grows only with gm1: 57 MHz at ss_cold in the third cut (66.5 MHz in the
* second), about twice that with the fourth cut's 8/16 um first stage.
* Several times the gate and wire capacitance at A, so most of the sine
* reaches the gate (first cut, 0.21 pF: A swung +/- 0.39 V at tt). Top plate on
* the gate node, the bottom plate's parasitic on the 50 ohm driven pin.
XC1 A CLKIN sky130_fd_pr__cap_mim_m3_1 W=14 L=14 MF=1
* self-biased inverter: R from output to input holds A at the trip point, which
* follows vf; the loop keeps A there faster than the ripple moves it.
* Stages 1-3: pMOS in an n-well of their own on vf.
* Wp = 2 Wn puts the trip near mid-supply; W sets gm (bias ~0.85 V at tt). At
* ss_cold the two thresholds nearly fill vf, so the stage's gain at 1.7 GHz is its
* width: 2/4 um let CK stop at 1.60 V (first cut), 4/8 um gave no CK from a 0.2 V
* input (gain 0.49 there, bench/blocks/clkbuf_gain.sp); 8/16 um gives CK from 0.2 V at
* ss_cold. It also doubles gm1, so the loop crosses higher (the MIM is kept)
XMP1 b G vf vf sky130_fd_pr__pfet_01v8 W=16 L=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XMN1 b G VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* feedback resistor, res_high_po 0.35 x 8 um, ~11 kohm: well under the inverter's
* output resistance, so it hardly sets the loop pole; carries no DC current; its
* loading of node b at 1.7 GHz stays small
XR1 b A VSS sky130_fd_pr__res_high_po_0p35 L=8
* second inverter, same P/N ratio and L as the first: its trip point is
* the first stage's output bias. 4/8 um (2/4 in the third cut): c carries the third
* stage's two inverters and the compensating pMOS; at 2/4 um c's swing was too small
* for CK from a 0.2 V input at ss_cold
XMP2 c b vf vf sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMN2 c b VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* third stage split in two, so the output stage's gates move apart: gn (4/2 um,
* trip high) drives only the pull-down's gate, about 5 fF, so as c falls it turns the
* pull-down on first; gp (4/4 um, trip low, about 36 fF) lifts the pull-up's gate
* later. One node d for both (third cut) pushed the 30 um pull-up's channel charge
* into CK while the pull-down was still off: CK 62 mV over its supply as it began to
* fall. Split, the bump is about 27 mV (ff_cold)
XMP3 gp c vf vf sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN3 gp c VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP3N gn c vf vf sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN3N gn c VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* output stage, on its own filtered supply vo: CK's rising edge is its pull-up's, so
* the pMOS is three times the nMOS (30 um; 20 um in the second cut); CK's falling
* edge, which nothing times, is the slower one. pMOS in an n-well of its own on vo
XMP4 CK gp vo vo sky130_fd_pr__pfet_01v8 W=30 L=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
XMN4 CK gn VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
* compensating pMOS (clkbuf2 trial), source and drain on CK, gate on c: its channel
* forms as c falls, just before the output stage's gates rise, and takes the
* pull-up's remaining charge from CK, so CK stays at its supply as it begins to fall.
* It matters while vo still stands at VDDC: from an operating point, or when the clock
* starts, vo needs about 100 ns to drop (without it CK reached 2.007 V at ff_cold then).
* Off whenever CK is low or c high; 4 x 0.4 um (6 x 0.4 um: no lower)
XMPD CK c CK vo sky130_fd_pr__pfet_01v8 W=4 L=0.4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* output supply vo: one res_high_po 5.73 x 1 um (about 130 ohm) into 13 MOS
* capacitors as on vf (204 pF): tau about 26 ns, |H(27.12 MHz)| about 0.22 on the
* output stage's part of the ripple (unfiltered in the third cut, about 130 ps/V at
* ss_cold). Its DC drop is CK's load current times R: about 58 mV at ff_cold, where
* the current is largest, so CK's high level stays under VDDC (1.98 V), and about
* 55 mV at the 1.59 V trough, where CK still swings fully
XRO0 VDDC vo VSS sky130_fd_pr__res_high_po_5p73 L=1
XCO0 VSS vo VSS VSS sky130_fd_pr__nfet_01v8 W=100 L=20 nf=10 ad=14.50 as=17.40 pd=2.90 ps=23.48
XCO1 VSS vo VSS VSS sky130_fd_pr__nfet_01v8 W=100 L=20 nf=10 ad=14.50 as=17.40 pd=2.90 ps=23.48
XCO2 VSS vo VSS VSS sky130_fd_pr__nfet_01v8 W=100 L=20 nf=10 ad=14.50 as=17.40 pd=2.90 ps=23.48
XCO3 VSS vo VSS VSS sky130_fd_pr__nfet_01v8 W=100 L=20 nf=10 ad=14.50 as=17.40 pd=2.90 ps=23.48
XCO4 VSS vo VSS VSS sky130_fd_pr__nfet_01v8 W=100 L=20 nf=10 ad=14.50 as=17.40 pd=2.90 ps=23.48
XCO5 VSS vo VSS VSS sky130_fd_pr__nfet_01v8 W=100 L=20 nf=10 ad=14.50 as=17.40 pd=2.90 ps=23.48
XCO6 VSS vo VSS VSS sky130_fd_pr__nfet_01v8 W=100 L=20 nf=10 ad=14.50 as=17.40 pd=2.90 ps=23.48
XCO7 VSS vo VSS VSS sky130_fd_pr__nfet_01v8 W=100 L=20 nf=10 ad=14.50 as=17.40 pd=2.90 ps=23.48
XCO8 VSS vo VSS VSS sky130_fd_pr__nfet_01v8 W=100 L=20 nf=10 ad=14.50 as=17.40 pd=2.90 ps=23.48
XCO9 VSS vo VSS VSS sky130_fd_pr__nfet_01v8 W=100 L=20 nf=10 ad=14.50 as=17.40 pd=2.90 ps=23.48
XCO10 VSS vo VSS VSS sky130_fd_pr__nfet_01v8 W=100 L=20 nf=10 ad=14.50 as=17.40 pd=2.90 ps=23.48
XCO11 VSS vo VSS VSS sky130_fd_pr__nfet_01v8 W=100 L=20 nf=10 ad=14.50 as=17.40 pd=2.90 ps=23.48
XCO12 VSS vo VSS VSS sky130_fd_pr__nfet_01v8 W=100 L=20 nf=10 ad=14.50 as=17.40 pd=2.90 ps=23.48
* wire estimate
Cw1 A VSS 3f
* wire estimate
Cw2 b VSS 3f
* wire estimate
Cw3 c VSS 3f
* wire estimates
Cw4 gp VSS 4f
Cw5 gn VSS 2f
.ends vetiq_clkbuf_core

.subckt vetiq_clkbuf VDDC VSS CLKIN CK
* A and G are one net in use; the clkbuf bench opens them to break the loop
Xcore VDDC VSS CLKIN a a CK vetiq_clkbuf_core
.ends vetiq_clkbuf
