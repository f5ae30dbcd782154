* vetiq_clkbuf -- self-biased inverter clock input buffer (VETIQ, clock path, VDDC)
*
* Pins: VDDC VSS CLKIN CK
*   CLKIN  1735.68 MHz sine, 0.4 V amplitude open circuit behind 50 ohms; AC-coupled by
*          a MIM capacitor, so its DC level is free
*   CK     full-swing clock, in phase with CLKIN (four inversions); only its rising
*          edges are used (div4, sgen's retiming flip-flops and word registers)
* Circuit: MIM coupling cap into a CMOS inverter held at its own trip point by a
* res_high_po feedback resistor, then three inverters up to the CK load; the third is
* split in two (gp, gn) so the output stage's two gates move apart. Two local
* supplies, each VDDC through one res_high_po strip into 204 pF of MOS capacitance:
* vf (about 160 ohm, tau about 33 ns) for the first three stages and vo (about 130
* ohm, tau about 26 ns) for the output stage, so the 27.12 MHz ripple reaches every
* stage at about 0.2 of its size. Their DC drops (about 75 and 60 mV at ff_cold)
* keep CK and the output stage's gates under 1.98 V where VDDC is 1.98 V. The bias
* loop's pole is the first inverter's output resistance with the MIM, so it crosses
* unity near gm1/(2 pi Cc); the next pole, at node b, is above 1 GHz.
* Budget: <= 2.5 mW; loop phase margin >= 60 deg; start-up <= 1000 ns; CK from 0.4 V
* at every corner and at VDDC 1.59 V at ss_cold and ss_hot; the ripple row's part,
* CLKIN zero crossing -> CK rising edge, <= 250 ps/V at ss_cold and <= 150 ps/V at
* tt at 27.12 MHz (architecture, Supply ripple); no 1.8 V device over 1.98 V at
* ff_cold (row thin_oxide).
* vetiq_clkbuf_core brings the loop's two ends out (A: cap and resistor, G:
* inverter gate) so the bench can open it; vetiq_clkbuf ties them.
*
* Fourth cut (stress and ripple, attempt 3 of the ripple row; doc/design-notes.md):
* the third cut's CK rose 62 mV over VDDC as it began to fall (2.04 V at ff_cold: the
* 30 um pull-up's channel charge), and its unfiltered output stage carried most of
* its 183 ps/V at ss_cold. Now the output stage sits on vo, some tens of mV under
* VDDC and filtered; the third stage is split and a compensating pMOS takes the
* pull-up's charge, so CK stays under its supply even before vo has dropped (clock
* start); vf has one strip (more drop and filtering), and the first two stages are
* twice as wide (8/16 and 4/8 um), which pays back the drop at the 1.59 V trough and
* lets CK run from a 0.2 V input at ss_cold (not yet full swing there). Cost: 13 more
* MOS capacitors (26,000 um2 of gate; 52,000 um2 in all, 51,000 um2 since their
* channels were cut from 20 to 2 um for CR-3) and about 24 um more
* transistor width (under 5 um2 of gate); the filters settle in about 100 ns after
* power-up or an operating point.
*
* Simulated (schematic with junction areas and the wire estimates below; CK loaded
* by vetiq_div4 (EN = 0) plus 100 fF; 0.4 V input unless stated). Deck bench/clkbuf.sp
* (signoff sim ... clkbuf --samples 0) at each corner:
*   corner   phase margin  crossover  start-up  CK delay  27.12 MHz ripple  0.2 V input
*   tt       86.7 deg      342 MHz    129.1 ns  158.0 ps  41.5 ps/V         CK 1.77 V swing
*   ss_hot   82.2 deg      273 MHz    134.2 ns  224.6 ps  56.7 ps/V         CK 1.60 V swing
*   ss_cold  86.5 deg      100 MHz    127.9 ns  262.4 ps  85.4 ps/V         CK 1.24 V swing
*   ff_cold  92.9 deg      391 MHz    122.1 ns  101.6 ps  28.6 ps/V         CK 1.94 V swing
*   (the sign-off run of the landing that integrated this cut, schematic, with the
*   filter capacitors' channels still 20 um long; the figures with 2 um channels are
*   in the datasheet, from the sign-off run of the landing that changed them)
*   Delay: CLKIN rising zero crossing -> CK rising through VDDC / 2, mean of 64 CK
*   periods. Ripple: 30 mV 27.12 MHz on VDDC, the delay's 27.12 MHz component, peak
*   / 30 mV, over 64 CK periods from 230 ns (the filters settled); its phase is
*   67-75 deg against the ripple. Third cut: 183 ps/V at ss_cold and 79 at tt
*   (window from 60 ns, settled for its 13 ns filter); second cut 510 and 190.
*   0.2 V input: CK's swing over 100-110 ns. At ss_cold CK runs from 0.2 V (third cut:
*   no CK) but swings only 1.24 V, not every period to VDDC: open.
*   Start-up: VDDC ramp 0 -> vdd in 100 ns with the clock running, to full-swing CK
*   (10 % and 90 % of the instantaneous VDDC in every later period).
*   Loop gain: .ac, loop opened by 1 MH between A and G, test signal into G through 1 F.
*   More figures, from benches kept in the repository:
*   supply (bench/blocks/clkbuf_supply.sp, VDDC -/+ 20 mV, load as in the clkbuf bench):
*     ff_cold (1.96-2.00 V): CK at most 1.919 V on 1.98 V (60.8 mV under VDDC; 1.938
*     V on 2.00 V), at least -0.027 V (third cut 2.0425 and -0.026 V); drops vf 75-80
*     mV, vo 60-62 mV; supply power with the divider's clock load 2.17-2.31 mW; CK high
*     54.2 % of the period. ss_cold_159 (1.57-1.61 V): CK -0.039 V to 1.53-1.57 V (40
*     mV under VDDC), 261-279 ps, high 56.1 %, 1.07-1.15 mW, drops vf 53-56 mV, vo
*     55-57 mV; DC slope -452 ps/V (the filters do not act at DC). ss_hot_159: CK
*     -0.031 V to 1.52-1.56 V (51-54 mV under VDDC), 222-234 ps, high 55.8 %,
*     1.19-1.26 mW, drops vf 63-66 mV, vo 61-63 mV
*   pout (bench/pout.sp at ff_cold, whole circuit; stress.txt over meas/post.py's
*     stress_names): clkbuf's output devices at most 1.973 V (gate gn to VSS), CK
*     1.917 V at most over the whole run
*   ripple (bench/ripple.sp at ss_cold, whole circuit, sgen second cut): sideband
*     -32.33 dBc (third cut -29.29)
* Open: bench clkbuf at tt, its start-up and 0.2 V parts at ss_hot (stopped at the
* deadline), the crossed corners (make cross) and slopes
* (scripts/slopes.py) not run on this cut; the 0.2 V input at ss_cold (above);
* mismatch, noise (.noise not run), layout.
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
* C: 13 nfet_01v8 MOS capacitors, gate on vf, each ten of 98 x 2 um in ten fingers
* (15.68 pF at 1.75 V; .ac at tt, ss and ff within 0.3 % of the fourth cut's 100 x
* 20 um), 204 pF (with R above: tau about 33 ns). Also the three stages' local
* decoupling at 1.7 GHz, so the channel is at most 2 um long (review of the corners
* landing, CR-3): the kit's MOS models are quasi-static and leave out a long
* channel's distributed resistance, which made the 20 um capacitors look ideal at
* 1.7 GHz (about 3.8 ohm there, 0.45 simulated); a 2 um finger's channel adds about
* 50 ohm a finger, 0.04 ohm over the bank. Area 25,500 um2 of gate for each filter.
* In layout a MIM over these can add capacitance in the same area
XCF0 VSS vf VSS VSS sky130_fd_pr__nfet_01v8 W=98 L=2 nf=10 m=10 ad=14.21 as=17.05 pd=2.84 ps=23.01
XCF1 VSS vf VSS VSS sky130_fd_pr__nfet_01v8 W=98 L=2 nf=10 m=10 ad=14.21 as=17.05 pd=2.84 ps=23.01
XCF2 VSS vf VSS VSS sky130_fd_pr__nfet_01v8 W=98 L=2 nf=10 m=10 ad=14.21 as=17.05 pd=2.84 ps=23.01
XCF3 VSS vf VSS VSS sky130_fd_pr__nfet_01v8 W=98 L=2 nf=10 m=10 ad=14.21 as=17.05 pd=2.84 ps=23.01
XCF4 VSS vf VSS VSS sky130_fd_pr__nfet_01v8 W=98 L=2 nf=10 m=10 ad=14.21 as=17.05 pd=2.84 ps=23.01
XCF5 VSS vf VSS VSS sky130_fd_pr__nfet_01v8 W=98 L=2 nf=10 m=10 ad=14.21 as=17.05 pd=2.84 ps=23.01
XCF6 VSS vf VSS VSS sky130_fd_pr__nfet_01v8 W=98 L=2 nf=10 m=10 ad=14.21 as=17.05 pd=2.84 ps=23.01
XCF7 VSS vf VSS VSS sky130_fd_pr__nfet_01v8 W=98 L=2 nf=10 m=10 ad=14.21 as=17.05 pd=2.84 ps=23.01
XCF8 VSS vf VSS VSS sky130_fd_pr__nfet_01v8 W=98 L=2 nf=10 m=10 ad=14.21 as=17.05 pd=2.84 ps=23.01
XCF9 VSS vf VSS VSS sky130_fd_pr__nfet_01v8 W=98 L=2 nf=10 m=10 ad=14.21 as=17.05 pd=2.84 ps=23.01
XCF10 VSS vf VSS VSS sky130_fd_pr__nfet_01v8 W=98 L=2 nf=10 m=10 ad=14.21 as=17.05 pd=2.84 ps=23.01
XCF11 VSS vf VSS VSS sky130_fd_pr__nfet_01v8 W=98 L=2 nf=10 m=10 ad=14.21 as=17.05 pd=2.84 ps=23.01
XCF12 VSS vf VSS VSS sky130_fd_pr__nfet_01v8 W=98 L=2 nf=10 m=10 ad=14.21 as=17.05 pd=2.84 ps=23.01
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
* capacitors as on vf (204 pF, channels 2 um long): tau about 26 ns, |H(27.12 MHz)| about 0.22 on the
* output stage's part of the ripple (unfiltered in the third cut, about 130 ps/V at
* ss_cold). Its DC drop is CK's load current times R: about 58 mV at ff_cold, where
* the current is largest, so CK's high level stays under VDDC (1.98 V), and about
* 55 mV at the 1.59 V trough, where CK still swings fully
XRO0 VDDC vo VSS sky130_fd_pr__res_high_po_5p73 L=1
XCO0 VSS vo VSS VSS sky130_fd_pr__nfet_01v8 W=98 L=2 nf=10 m=10 ad=14.21 as=17.05 pd=2.84 ps=23.01
XCO1 VSS vo VSS VSS sky130_fd_pr__nfet_01v8 W=98 L=2 nf=10 m=10 ad=14.21 as=17.05 pd=2.84 ps=23.01
XCO2 VSS vo VSS VSS sky130_fd_pr__nfet_01v8 W=98 L=2 nf=10 m=10 ad=14.21 as=17.05 pd=2.84 ps=23.01
XCO3 VSS vo VSS VSS sky130_fd_pr__nfet_01v8 W=98 L=2 nf=10 m=10 ad=14.21 as=17.05 pd=2.84 ps=23.01
XCO4 VSS vo VSS VSS sky130_fd_pr__nfet_01v8 W=98 L=2 nf=10 m=10 ad=14.21 as=17.05 pd=2.84 ps=23.01
XCO5 VSS vo VSS VSS sky130_fd_pr__nfet_01v8 W=98 L=2 nf=10 m=10 ad=14.21 as=17.05 pd=2.84 ps=23.01
XCO6 VSS vo VSS VSS sky130_fd_pr__nfet_01v8 W=98 L=2 nf=10 m=10 ad=14.21 as=17.05 pd=2.84 ps=23.01
XCO7 VSS vo VSS VSS sky130_fd_pr__nfet_01v8 W=98 L=2 nf=10 m=10 ad=14.21 as=17.05 pd=2.84 ps=23.01
XCO8 VSS vo VSS VSS sky130_fd_pr__nfet_01v8 W=98 L=2 nf=10 m=10 ad=14.21 as=17.05 pd=2.84 ps=23.01
XCO9 VSS vo VSS VSS sky130_fd_pr__nfet_01v8 W=98 L=2 nf=10 m=10 ad=14.21 as=17.05 pd=2.84 ps=23.01
XCO10 VSS vo VSS VSS sky130_fd_pr__nfet_01v8 W=98 L=2 nf=10 m=10 ad=14.21 as=17.05 pd=2.84 ps=23.01
XCO11 VSS vo VSS VSS sky130_fd_pr__nfet_01v8 W=98 L=2 nf=10 m=10 ad=14.21 as=17.05 pd=2.84 ps=23.01
XCO12 VSS vo VSS VSS sky130_fd_pr__nfet_01v8 W=98 L=2 nf=10 m=10 ad=14.21 as=17.05 pd=2.84 ps=23.01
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
