* vetiq_clkbuf -- self-biased inverter clock input buffer (VETIQ, clock path, VDDC)
*
* Pins: VDDC VSS CLKIN CK
*   CLKIN  1735.68 MHz sine, 0.4 V amplitude open circuit behind 50 ohms (works from
*          0.2 V); AC-coupled by a MIM capacitor, so its DC level is free
*   CK     full-swing clock, in phase with CLKIN (four inversions); only its rising
*          edges are used (div4, sgen's retiming flip-flops and word registers)
* Circuit: MIM coupling cap into a CMOS inverter held at its own trip point by a
* res_high_po feedback resistor, then three inverters tapering up to the CK load.
* The bias loop's pole is the first inverter's output resistance with the MIM,
* so it crosses unity near gm1/(2 pi Cc): 366 MHz at tt, 59 MHz at ss_cold, above
* the 27.12 MHz ripple (DR-5); the next pole, at node b, is above 1 GHz.
* Budget: <= 2.5 mW; loop phase margin >= 60 deg; start-up <= 1000 ns;
* CK crossing <= 50 ps/V of VDDC.
* vetiq_clkbuf_core brings the loop's two ends out (A: cap and resistor, G:
* inverter gate) so the bench can open it; vetiq_clkbuf ties them.
*
* Simulated (helper first cut, schematic with junction areas and the wire
* estimates below; CK loaded by vetiq_div4 (EN = 0) plus 100 fF; 0.4 V input).
* tt 1.80 V 27 C, deck runs/h1/clkbuf_tb.sp:
*   loop gain 21.7 dB at DC, crossover 366 MHz, phase margin 84.9 deg (.ac, loop
*   opened by 1 MH between A and G, test signal into G through 1 F)
*   start-up, VDDC ramp 0 -> 1.8 V in 100 ns with the clock running: 77.2 ns to
*   full-swing CK edges (10 % to 90 % of the instantaneous VDDC) that stay so
*   delay CLKIN rising zero crossing -> CK rising 50 %: 205.6 ps at 1.80 V,
*   210.3 ps at 1.78 V, 201.2 ps at 1.82 V: -226 ps/V, OVER the 50 ps/V budget.
*   The bias tracks the trip point; the slope is the four stages' own delays
*   (each 40-70 ps/V), open problem
*   supply power 1.31 mW at 1.80 V
*   0.2 V input: CK still rail to rail (-0.03 to 1.86 V), delay 237 ps
* ss_cold 1.62 V -40 C and ff_cold 1.98 V -40 C, decks runs/h1/cb_ss_cold.sp and
* cb_ff_cold.sp (from clkbuf_corner.sp):
*   crossover 59 / 425 MHz, phase margin 91.7 / 88.5 deg, delay 349 / 143 ps,
*   CK rail to rail, power 0.92 / 1.60 mW
* Not yet simulated: ss_hot, ripple transient, start-up at corners, mismatch,
* noise.

.subckt vetiq_clkbuf_core VDDC VSS CLKIN A G CK
* coupling MIM, 10 x 10 um = 0.21 pF (2.06 fF/um2). It also sets the bias loop's
* speed: the first inverter's gm charging it gives the crossover (gm/2 pi Cc), so
* it is kept small: 0.53 pF gave 25 MHz at ss_cold, under the 27 MHz ripple.
* Still ~7x the ~30 fF at A, so ~85 % of the sine reaches the gate. Top plate on
* the gate node, the bottom plate's parasitic on the 50 ohm driven pin.
XC1 A CLKIN sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
* self-biased inverter: R from output to input holds A at the trip point.
* Wp = 2 Wn puts the trip near mid-supply; W sets gm (bias ~0.85 V, class-A
* current ~0.3 mA) so that its output pole stays well above 1.7 GHz
XMP1 b G VDDC VDDC sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN1 b G VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* feedback resistor, res_high_po 0.35 x 8 um, ~11 kohm: well under the inverter's
* output resistance, so it hardly sets the loop pole; carries no DC current; its
* loading of node b at 1.7 GHz stays small
XR1 b A VSS sky130_fd_pr__res_high_po_0p35 L=8
* second inverter, same P/N ratio and L as the first: its trip point is
* the first stage's output bias
XMP2 c b VDDC VDDC sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2 c b VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* taper x2 then x2.5 to the ~130 fF CK load
XMP3 d c VDDC VDDC sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMN3 d c VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP4 CK d VDDC VDDC sky130_fd_pr__pfet_01v8 W=20 L=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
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
