# VETIQ datasheet (first circuit, schematic)

2x7-bit RF-DAC quadrature modulator for the 433.92 MHz transmitter of a sub-GHz IoT
radio, SKY130. Every figure here names its run; all are from the schematic (no block
is drawn yet) and ngspice with the kit's models. The specification's rows and their
state at each corner are in the README's results table.

## What it does

out(t) = Re{ G (I + jQ) exp(j(2 pi fc t + theta0)) } into the balun, for sign-magnitude
codes I, Q in -63..+63, fc = 433.92 MHz from a 1735.68 MHz input clock. The codes are
sampled on the rising edge of CKR (54.24 MHz, fc / 8), which the IP makes and gives to
the baseband.

## Technique, and what changed from the 65 nm original

The reference paper (a 2x13-bit all-digital I/Q RF-DAC modulator in 65 nm CMOS) drives
I and Q unit cells with 25 % duty-cycle quadrature clocks, so that the I and Q cells
never conduct at once and their drains can be tied; the sign of an axis swaps its
differential clock phases. VETIQ keeps that and changes:

- the carrier is sub-GHz, so a static TSPC divide-by-four makes the four phases from a
  1.736 GHz input (no polyphase filter, no high-speed dynamic divider);
- each branch has an nfet_g5v0d10v5 cascode instead of series-capacitor swing
  limiting: the drains swing about VDD +/- 0.6 V (up to 2.4 V at tt) on a 5 V oxide,
  the 1.8 V switches below see at most VDDC, and the cascode sets the unit current
  from a replica bias, so the output follows a reference, not the corner;
- the 6-bit magnitude is split 3+3 into seven MSB cells of eight units and seven LSB
  cells of one, all unary (thermometer), so no binary-weighted cell glitches;
- the combiner is a lumped 1:2 balun with Q of 8 outside the drawn core, tuned by the
  core's MIM shunt banks with four trim bits (T = 1000 chosen at tt).

## Pins

| pin | dir | meaning |
|---|---|---|
| VDD | supply | RF supply, through the balun's centre tap to the drains; the comb's bias |
| VDDC | supply | clock path (clkbuf, div4, sgen) |
| VDDD | supply | logic |
| VSS | ground | |
| CLKIN | in | 1735.68 MHz sine, 0.4 V amplitude behind 50 ohms (AC-coupled inside) |
| VCAS | in | cascode bias from the replica bias |
| EN | in | 1 runs; 0 holds the divider, forces the four pulses low, clears the words, resets the logic |
| I[6:0], Q[6:0] | in | sign-magnitude codes (bit 6 = 1 negative), sampled on CKR's rising edge |
| CKR | out | 54.24 MHz frame clock |
| T[3:0] | in | combiner trim, static |
| RFP, RFN | out | differential RF to the balun's primary |

## Main figures at tt (schematic)

| figure | value | run |
|---|---|---|
| output power, I = Q = +63, 50 ohm | +7.43 dBm | bench pout, tt, whole run of the sign-off configuration |
| supply power, I = Q = +63 | 46.2 mW (VDD 39.8, VDDC 6.0, VDDD 0.06, bias 0.33) | bench pout, tt |
| I/Q phase (Q-only against I-only) | 90.97 deg | bench phase, tt |
| carrier at code zero | -123.5 dBc re I-only full scale (schematic: no drawn coupling) | bench leak, tt |
| 64-QAM burst EVM, whole circuit with logic | -38.9 dB (every carrier cycle, network response fitted) | bench top, tt |
| ripple sideband, 30 mV at 27.12 MHz on VDDC | -30.1 dBc (limit -30) | bench ripple, tt |
| divider start after EN | 5 input cycles | bench start, tt |
| input buffer loop margin, start-up | 84.9 deg, 77 ns (first-cut buffer; second cut 89.3 deg, 71 ns in its block bench) | bench clkbuf, tt |

![constellation](top_constellation.png)

Burst of the top bench at tt, one mark a frame (two a symbol), no response fit: the
first frame after a sign change still carries the output network's settling.

![pulses](top_pulses.png)

The four 25 % pulses at the array, one CK period (576 ps) each, in the order IP, QN,
IN, QP.

## Start-up and the carrier's phase after EN

EN = 0 holds the divider in state 00, forces the four pulse lines low and clears the
words. When EN rises, the divider's ring moves on the first rising CK edge that its
flip-flops see after EN, and P0 rises about 0.23 ns after that edge (bench start, tt,
schematic with the drawn array: EN through a kit buffer cell; at four EN timings a
quarter CK period apart, an edge 44 or 188 ps after EN reached VDD / 2 was missed and
the next taken, an edge 333 or 477 ps after it was taken). The carrier therefore starts
in one of four phases 90 degrees apart against CLKIN, fixed for the run, set by where EN
falls within the CK period. The phases are in order within 5 input cycles of EN at every
corner (row divider_start). sgen drives the lines from each axis's first word load,
after CKR's first fall (about 10 ns after EN), with whole pulses only. A transmitter
that needs a known start phase retimes EN on CLKIN.

## Known limits of this first circuit

- sgen misses its retiming setup at the slow corners: no output at ss_hot and ss_cold
  (pending).
- The pulse edges move about 770 ps/V with VDDC at tt: the ripple row is met at tt
  with no margin, and would fail at the slow corners even with sgen mended.
- sgen's line drivers overshoot VDDC by 45 mV: 2.03 V across the clock switches at
  ff_cold (own row thin_oxide, pending).
- Not built yet: the drawn array, the model, the logic's bench and flow, three of the
  four planted faults.
