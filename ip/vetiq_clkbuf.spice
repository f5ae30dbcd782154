* vetiq_clkbuf -- self-biased inverter clock input buffer (VETIQ, clock path, VDDC)
*
* Pins: VDDC VSS CLKIN CK
*   CLKIN  1735.68 MHz sine, 0.4 V amplitude open circuit behind 50 ohms (works from
*          0.2 V at tt); AC-coupled by a MIM capacitor, so its DC level is free
*   CK     full-swing clock, in phase with CLKIN (four inversions); only its rising
*          edges are used (div4, sgen's retiming flip-flops and word registers)
* Circuit: MIM coupling cap into a CMOS inverter held at its own trip point by a
* res_high_po feedback resistor, then three inverters tapering up to the CK load.
* The bias loop's pole is the first inverter's output resistance with the MIM,
* so it crosses unity near gm1/(2 pi Cc); the next pole, at node b, is above 1 GHz.
* Budget: <= 2.5 mW; loop phase margin >= 60 deg; start-up <= 1000 ns;
* CK crossing <= 50 ps/V of VDDC (NOT met, see below).
* vetiq_clkbuf_core brings the loop's two ends out (A: cap and resistor, G:
* inverter gate) so the bench can open it; vetiq_clkbuf ties them.
*
* Second cut: first inverter doubled (2/4 -> 4/8 um) and the MIM
* widened with it (10 x 10 -> 14 x 14 um) so the loop crossover gm1/(2 pi Cc)
* stays put. Why: at ss_cold the first cut's class-A inverter sits with
* Vtn + |Vtp| close to VDDC; at 1.60 V (ss_cold - 20 mV, inside the ripple's
* 30 mV) its gm at 1.7 GHz was too small against the feedforward through the
* feedback resistor, node b followed A and CK stopped (stuck near VDDC). Doubling
* gm restores CK there and shortens the first two stages' delay.
*
* Simulated (schematic with junction areas and the wire estimates below; CK loaded
* by vetiq_div4 (EN = 0) plus 100 fF; 0.4 V input unless stated).
* Delay = CLKIN rising zero crossing -> CK rising 50 %, mean of 6 cycles, VDDC
* stepped +/- 20 mV (decks block-bench deck deck_f1_tt.sp, deck_f1_ss_cold.sp, from mk.py):
*   tt 1.80 V 27 C:       181.6 ps, -190 ps/V (first cut 205.6 ps, -226 ps/V)
*   ss_cold 1.62 V -40 C: 293.7 ps, -510 ps/V from 1.60 to 1.64 V (first cut: no
*                         CK at 1.60 V, so no slope)
*   CK 20-80 % rise 50.6 ps, fall 37.6 ps at tt; rise 74 ps at ss_cold
*   supply power 1.37 mW at tt, 1.02 mW at ss_cold
* Loop gain (.ac, loop opened by 1 MH between A and G, test signal into G through
* 1 F; decks block-bench deck bench_f1_<corner>.sp, made by mkb.py):
*   tt 21.6 dB at DC, crossover 293 MHz, phase margin 89.3 deg
*   ss_cold 24.3 dB, 66.5 MHz, 90.8 deg; ff_cold 18.1 dB, 268 MHz, 95.3 deg
* Start-up, VDDC ramp 0 -> vdd in 100 ns, clock running, to full-swing CK (10 %
* and 90 % of the instantaneous VDDC in every period after): 71.4 ns tt,
* 91.6 ns ss_cold
* 0.2 V input: tt CK -0.03 to 1.86 V; ss_cold NO CK (1.61 to 1.63 V; the first
* cut also fails there)
* Open: the 50 ps/V budget (the four CMOS stages each move about -1 /V of their
* own delay; sizing alone will not reach it), 0.2 V input at ss_cold, ss_hot,
* ripple transient, mismatch, noise.

.subckt vetiq_clkbuf_core VDDC VSS CLKIN A G CK
XRF0 VDDC vf VSS sky130_fd_pr__res_high_po_5p73 L=1.0
XRF1 VDDC vf VSS sky130_fd_pr__res_high_po_5p73 L=1.0
XCF0 VSS vf VSS VSS sky130_fd_pr__nfet_01v8 W=100.0 L=20.0 nf=10 ad=14.50 as=17.40 pd=2.90 ps=23.48
XCF1 VSS vf VSS VSS sky130_fd_pr__nfet_01v8 W=100.0 L=20.0 nf=10 ad=14.50 as=17.40 pd=2.90 ps=23.48
XCF2 VSS vf VSS VSS sky130_fd_pr__nfet_01v8 W=100.0 L=20.0 nf=10 ad=14.50 as=17.40 pd=2.90 ps=23.48
XCF3 VSS vf VSS VSS sky130_fd_pr__nfet_01v8 W=100.0 L=20.0 nf=10 ad=14.50 as=17.40 pd=2.90 ps=23.48
XCF4 VSS vf VSS VSS sky130_fd_pr__nfet_01v8 W=100.0 L=20.0 nf=10 ad=14.50 as=17.40 pd=2.90 ps=23.48
XCF5 VSS vf VSS VSS sky130_fd_pr__nfet_01v8 W=100.0 L=20.0 nf=10 ad=14.50 as=17.40 pd=2.90 ps=23.48
XCF6 VSS vf VSS VSS sky130_fd_pr__nfet_01v8 W=100.0 L=20.0 nf=10 ad=14.50 as=17.40 pd=2.90 ps=23.48
XCF7 VSS vf VSS VSS sky130_fd_pr__nfet_01v8 W=100.0 L=20.0 nf=10 ad=14.50 as=17.40 pd=2.90 ps=23.48
XCF8 VSS vf VSS VSS sky130_fd_pr__nfet_01v8 W=100.0 L=20.0 nf=10 ad=14.50 as=17.40 pd=2.90 ps=23.48
XCF9 VSS vf VSS VSS sky130_fd_pr__nfet_01v8 W=100.0 L=20.0 nf=10 ad=14.50 as=17.40 pd=2.90 ps=23.48
XCF10 VSS vf VSS VSS sky130_fd_pr__nfet_01v8 W=100.0 L=20.0 nf=10 ad=14.50 as=17.40 pd=2.90 ps=23.48
XCF11 VSS vf VSS VSS sky130_fd_pr__nfet_01v8 W=100.0 L=20.0 nf=10 ad=14.50 as=17.40 pd=2.90 ps=23.48
XCF12 VSS vf VSS VSS sky130_fd_pr__nfet_01v8 W=100.0 L=20.0 nf=10 ad=14.50 as=17.40 pd=2.90 ps=23.48
* coupling MIM, 14 x 14 um = 0.40 pF (2.06 fF/um2). It also sets the bias loop's
* speed: the first inverter's gm charging it gives the crossover (gm/2 pi Cc), so
* it grows only with gm1: 66 MHz at ss_cold, above the 27 MHz ripple.
* Several times the gate and wire capacitance at A, so most of the sine
* reaches the gate (first cut, 0.21 pF: A swung +/- 0.39 V at tt). Top plate on
* the gate node, the bottom plate's parasitic on the 50 ohm driven pin.
XC1 A CLKIN sky130_fd_pr__cap_mim_m3_1 W=14 L=14 MF=1
* self-biased inverter: R from output to input holds A at the trip point.
* Wp = 2 Wn puts the trip near mid-supply; W sets gm (bias ~0.85 V at tt): 4/8 um
* keeps gain at 1.7 GHz at ss_cold 1.60 V, where 2/4 um let CK stop
XMP1 b G vf vf sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMN1 b G VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* feedback resistor, res_high_po 0.35 x 8 um, ~11 kohm: well under the inverter's
* output resistance, so it hardly sets the loop pole; carries no DC current; its
* loading of node b at 1.7 GHz stays small
XR1 b A VSS sky130_fd_pr__res_high_po_0p35 L=8
* second inverter, same P/N ratio and L as the first: its trip point is
* the first stage's output bias
XMP2 c b vf vf sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2 c b VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* taper x2 then x2.5 to the ~130 fF CK load
XMP3 d c vf vf sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMN3 d c VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP4 CK d VDDC VDDC sky130_fd_pr__pfet_01v8 W=30 L=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
XMN4 CK d VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
* wire estimate
Cw1 A VSS 3f
* wire estimate
Cw2 b VSS 3f
* wire estimate
Cw3 c VSS 3f
* wire estimate
Cw4 d VSS 5f
.ends vetiq_clkbuf_core

.subckt vetiq_clkbuf VDDC VSS CLKIN CK
* A and G are one net in use; the clkbuf bench opens them to break the loop
Xcore VDDC VSS CLKIN a a CK vetiq_clkbuf_core
.ends vetiq_clkbuf
