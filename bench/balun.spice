*==============================================================================
* vetiq_balun -- bench output network (outside the IP): lumped 1:2 balun,
* series-tuned secondary, into the bench's 50 ohm load (DR-7)
*==============================================================================
*
* Pins: RFP RFN CT OUT VSS
*   RFP, RFN: primary ends (the array's drains); CT: primary centre tap (the bench
*   ties it to VDD); OUT: secondary, through the tuning capacitor (the bench puts
*   50 ohms from OUT to VSS); VSS: the secondary's cold end.
*
* Values (fc = 433.92 MHz, w = 2.7264e9 rad/s):
*   Lp = 15 nH (RFP to RFN), Ls = 4 Lp = 60 nH (1:2 turns), k = 0.8 primary to secondary.
*   Q = 8 on each winding at fc: Rp = w Lp / 8 = 5.11 ohm (2.56 ohm in each half),
*   Rs = w Ls / 8 = 20.45 ohm.
*   Centre tap: the primary is two half-windings L1A (RFP-CT) and L1B (CT-RFN) of
*   3.846 nH each, coupled to each other with k = 0.95 (a wound, centre-tapped
*   winding), so Lp = 2 x 3.846 nH x (1 + 0.95) = 15.0 nH differential, and the
*   common-mode path from CT to both ends is 3.846 x 0.05 / 2 = 0.1 nH. Each half
*   couples to the secondary with k = 0.8 x sqrt((1 + 0.95) / 2) = 0.790, which makes
*   k = 0.8 between the whole primary and the secondary.
*   Tuning capacitor: C0G 2.2 pF (a stock value) in series with the secondary; it
*   resonates with Ls (2.24 pF would be exact; 2.2 pF is 2 % off) so the secondary
*   loop is resistive at fc; Q = 100 at fc: ESR = 1 / (w C Q) = 1.67 ohm.
*   Hand figures (from the impedances above): the drains see 93 ohm differential in
*   parallel with an inductive part that 2.6 pF differential (5.2 pF on each drain to
*   VSS) resonates; network loss to the 50 ohm load 1.95 dB (of the power in: primary
*   winding 8 %, secondary winding 26 %, capacitor ESR 2 %). An untuned secondary
*   would give 38 ohm at 3.3 dB.
*   Note on "tuning the leakage reactance": these are the architecture's figures
*   (90 ohm, 1.8 dB before ESR), and they need C to resonate the whole secondary
*   reactance w Ls. Resonating only the leakage part, Ls (1 - k^2) = 21.6 nH (6.2 pF),
*   leaves the drains about 31 ohm at 2.5 dB loss.
* Simulated: block bench bench/blocks/balun_ac.sp (`make balun-ac`; AC at 433.92 MHz,
*   ideal elements, so the same at every corner): Zdiff = 64.4 + j43.5 ohm,
*   i.e. 93.7 ohm in parallel with an inductance that 2.64 pF differential (5.29 pF
*   from each drain to VSS) tunes; loss to the 50 ohm load 1.95 dB.
*   Tuning is broad: the loaded Q at the drains is about 0.7, so the drains also carry
*   much of the pulse harmonics (flat-topped drain waveform in the transient).

.subckt vetiq_balun RFP RFN CT OUT VSS
* primary half RFP-CT, with half of Rp
L1A RFP x1 3.846n
R1A x1 CT 2.556
* primary half CT-RFN, with half of Rp
L1B CT x2 3.846n
R1B x2 RFN 2.556
* secondary, 60 nH, Rs for Q = 8 (dotted end x3: OUT in phase with RFP - RFN)
L2 x3 VSS 60n
R2 x4 x3 20.45
* C0G tuning capacitor and its ESR (Q = 100)
C2 x5 x4 2.2p
R2C OUT x5 1.667
* halves of the centre-tapped primary
K11 L1A L1B 0.95
* each half to the secondary (gives k = 0.8 for the whole primary)
K1A L1A L2 0.78994
K1B L1B L2 0.78994
.ends vetiq_balun
