# VETIQ datasheet (second circuit: drawn arrays, second-cut sgen, third-cut clkbuf)

2x7-bit RF-DAC quadrature modulator for the 433.92 MHz transmitter of a sub-GHz IoT
radio, SKY130. Every figure here names its run; all are from ngspice with the kit's
models, with the I and Q unit arrays drawn and extracted (capacitance, fingers merged)
and the other blocks as schematics. The specification's rows and their state at each
corner are in the README's results table.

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
  the 1.8 V switches below see about VDDC (their gates' lines overshoot it at ff_cold:
  row thin_oxide, open), and the cascode sets the unit current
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

## Main figures

Each figure is from the verification run of this landing (`.ci/run` on a clean clone,
the sign-off run of signoff/vetiq.toml; extracted arrays), at tt unless the row says.

| figure | value | run |
|---|---|---|
| output power, I = Q = +63, 50 ohm | +7.50 dBm (+6.84 ss_hot to +7.90 ff_cold) | bench pout, four corners |
| supply power, I = Q = +63 | 49.3 mW (VDD 39.9, VDDC 9.1, bias 0.33) | bench pout, tt |
| I/Q phase (Q-only against I-only) | 89.51 deg (89.49 to 89.69 at the four corners) | bench phase |
| carrier at code zero | -79.15 dBc re I-only full scale (-78.5 to -80.6 at the four corners) | bench leak |
| 64-QAM burst EVM, whole circuit with logic | -37.29 dB (-37.35 ss_hot; ss_cold and ff_cold give no figure: the run stops at 7.28 ns, pending) over every carrier cycle, against the reference modulator in the same deck | bench top |
| ripple sideband, 30 mV at 27.12 MHz on VDDC | -35.75 dBc (-29.29 at ss_cold: unmet) | bench ripple |
| divider start after EN | 5 input cycles (6 at ss_hot and ss_cold) | bench start |
| largest voltage across a 1.8 V device | 1.867 V (2.058 V at ff_cold: unmet) | bench pout |

![constellation](top_constellation.png)

The burst of the top bench at tt (extracted array), one mark a frame (two a symbol):
each frame's carrier cycles after the first, averaged and normalised by the best-fit
gain, against the ideal codes (scripts/plots.py on the verification run's top.txt).

![pulses](top_pulses.png)

The four 25 % pulses at the array in the burst, one CK period (576 ps) each, in the
order IP, QN, IN, QP (same run).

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

## Known limits of this circuit

- The ripple row misses at ss_cold (-29.29 dBc against -30): sgen's CK-to-line path
  still moves about 450 ps/V at 27.12 MHz there (design notes, ripple attempts).
- At ff_cold the IP line driver's gate, the data lines and CK rise 50 to 80 mV above
  VDDC, 2.06 V across a 1.8 V device (row thin_oxide, pending).
- sgen's pulses are 26.2 to 27.8 % of the carrier period at ss_cold (25 +/- 1.5 % is
  the block's budget).
- Mismatch sample 8 of the phase and leak benches stops at about 6.3 ns (time step too
  small), so those two rows have no figure for it.
- The input buffer gives no CK from a 0.2 V input at ss_cold (margin run).
- Not built yet: the model, the logic's bench and flow, two of the four planted faults.
