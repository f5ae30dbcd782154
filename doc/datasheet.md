# VETIQ datasheet (third circuit: drawn arrays, third-cut sgen, fourth-cut clkbuf)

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
  the 1.8 V switches below see at most about VDDC (1.951 V at ff_cold), and the
  cascode sets the unit current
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
| output power, I = Q = +63, 50 ohm | +6.89 dBm (+5.58 ss_hot to +7.55 ff_cold) | bench pout, four corners |
| supply power, I = Q = +63 | 47.4 mW (VDD 37.3, VDDC 9.7, bias 0.33) | bench pout, tt |
| I/Q phase (Q-only against I-only) | 89.64 deg (89.64 to 89.82 at the four corners; 89.29 to 89.79 over 8 mismatch samples at tt) | bench phase |
| carrier at code zero | -78.79 dBc re I-only full scale (-78.07 to -79.87 at the four corners; -78.70 to -78.95 over 8 mismatch samples) | bench leak |
| 64-QAM burst EVM, whole circuit with logic | -36.46 dB (-34.90 ss_cold to -36.70 ss_hot) over every carrier cycle, against the reference modulator in the same deck | bench top |
| ripple sideband, 30 mV at 27.12 MHz on VDDC | -43.54 dBc (-36.54 at ss_cold, the worst corner) | bench ripple |
| divider start after EN | 5 input cycles (6 at ss_hot and ss_cold) | bench start |
| largest voltage across a 1.8 V device | 1.972 V (2.159 V at ff_cold: unmet after three recorded attempts, sgen's flip-flops' inner nodes) | bench pout |
| clock-path local supplies | clkbuf: vf (about 160 ohm, 204 pF) and vo (about 130 ohm, 204 pF); sgen: VDDF (20 ohm, 1 nF) and VDDL (30 ohm, 670 pF) | schematics |
| MOS capacitor gate area of those filters | about 0.25 mm2 (clkbuf 0.052, sgen 0.198) | schematics (not drawn) |

![constellation](top_constellation.png)

The burst of the top bench at tt (extracted array), one mark a frame (two a symbol):
each frame's carrier cycles after the first, averaged and normalised by the best-fit
gain, against the ideal codes (scripts/plots.py on the verification run's top.txt).

![pulses](top_pulses.png)

The four 25 % pulses at the array in the burst, one CK period (576 ps) each, in the
order IP, QN, IN, QP (same run).

## Model

The real-number model (model/vetiq_model.sv, SystemVerilog, Icarus) takes each axis's
settled output phasor per code from transistor sweeps at the corner (the drawn array's
extraction driven by sgen's pulses, recorded in the whole circuit at that corner),
sums the I and Q phasors, and passes the sum through the output network's response
(10 complex taps a carrier cycle, from the same sweeps). It takes the words at CKR's
fall, as sgen does, and counts units from the words, never from a binary code. Figures
from the model bench (`signoff sim signoff/vetiq.toml model`, one corner at a time,
extracted array; design notes, the model bench):

| figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| 64-QAM burst EVM, 1,024 symbols at 6.78 Msymbol/s, RRC roll-off 0.35, no predistortion, after the matched filter | -40.09 dB | -40.44 dB | -40.38 dB | -39.10 dB |
| largest amplitude difference, model against the whole circuit, eight codes | 0.136 dB | 0.149 dB | 0.116 dB | 0.146 dB |
| largest phase difference, the same codes | 1.11 deg | 1.05 deg | 1.14 deg | 1.35 deg |
| each axis alone at full scale, at the 50-ohm load | 0.496 V (+3.9 dBm) | | | |

The agreement codes (I, Q): (5,3), (-7,8), (8,-7), (-21,-42), (57,-56), (-56,-57),
(63,63), (-42,21), each held one frame, its last four carrier cycles compared. The two
axes do not quite add at small codes (about 1 mV more than the sum when both carry a
few units: (1,1) reads 2.9 deg and 0.36 dB off the sum in the array alone), which a
table per code and axis cannot hold; it sets the phase figure. Over 24 codes through
the whole circuit at tt (`make model-record`), every code from 8 units up on either axis
agrees within 0.054 dB and 0.75 deg; (-1,4) reads 0.26 dB and 2.80 deg.

![model table](model_table.png)

Each axis's settled output against its code (model bench's table at tt): amplitude,
its difference from the straight line through -63 and +63 (in that line's units: the
middle codes stand up to 0.7 unit over it), and its phase against code +63's. The
phase of the codes under about 5 units is partly the one-cycle sweep's (design notes).

![model constellation](model_constellation.png)

The model's burst at tt after the matched filter, one mark a symbol, normalised by the
best-fit gain (scripts/plot_model.py on the bench's run folder).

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

The clock path's local supplies (above) settle to their running drop with time
constants of 20 to 33 ns. Started together with the clock (as the pout, leak, start
and top benches start, from an operating point), the carrier's phase drifts by about
3.5 deg in the first 37 ns and 0.7 deg in the next at ss_cold (bench ripple's run of
the previous landing, per-cycle phase averaged over each ripple period), and its
amplitude by under 0.1 dB. With the clock running before EN, as in use, clkbuf's
supplies have settled (the phase and ripple benches start them at their running level,
bench/clock_running.spice), and what is left after EN is sgen's own supplies settling:
at the phase bench's operating point (EN = 0, clock still) sgen's bleeds hold VDDL 25
to 27 mV over its running level at tt and ss_cold but 138 mV under it at ff_cold, and
VDDF, which has no bleed in this cut, starts 22 to 25 mV over its running level. Then, after the first load
(its first full carrier cycle about 14 to 16 ns after EN), the carrier's phase is
within 1 deg of its final value after 5 carrier cycles at tt, 6 at ss_cold and 4 at
ff_cold, and within 0.3 deg after 9, 21 and 5 (bench phase with the clock path at its
running level, I-only, schematic with the drawn array, runs outside CI; VETIQ design
notes, the clock path started at its running level). The bleeds draw about 1.1 mA an
axis from VDDC while EN = 0 at tt (estimate from the part values, not simulated).

## The logic through the flow

The encoder (rtl/vetiq_enc.sv) goes through the stock sky130hd OpenROAD flow by
flow/flow.sh (`make flow`, which `make rtl` runs), repaired and timed at ss_100C_1v60
and ff_n40C_1v95 with a 5 % derate (flow/constraint.sdc); the bench flow times the
routed layout with parasitics extracted by OpenRCX (sky130A's max rules at the slow
corner, min at the fast one). Figures from `make rtl` on a clean clone of branch flow
(run folder flow/fresh, extracted layout), outside the verification run:

| figure | value |
|---|---|
| violations after detailed routing (DRC and antenna) | 0 |
| worst setup slack, both corners | 2.335 ns (fast corner: EN's assert, bounded to one carrier cycle); the words 5.10 ns inside their bound at the slow corner |
| worst hold slack, both corners | 0.124 ns (fast corner: removal of the synchronised reset release) |
| launch: words after CKR's rise at the pin, 70 fF each | 0.56 ns (fast, earliest) to 1.81 ns (slow, latest; the benches' launch delay); bound 3 carrier cycles, 6.914 ns |
| cells, area | 125 cells (46 flip-flops, 24 gates, 45 port buffers, a buffer on the reset net, 8 in the clock tree, a tie cell), 1,747 um2 (44 tap cells and the fill aside); die 59.5 x 59.5 um |
| flow run time, 4 cores | 140 to 171 s wall (142 typical), 198 to 250 CPU-s (six runs; the figures above the same in each) |

![encoder layout](enc_layout.png)

The routed encoder (the flow's own picture, scaled by `make doc/enc_layout.png`): the
flow placed the pins itself, all four sides.

## Known limits of this circuit

- At ff_cold the inner nodes of sgen's flip-flops reach 2.159 V (row thin_oxide,
  pending after three recorded attempts): a slave pass gate's pMOS lifts a high slave
  node as CK falls; at tt they reach 1.972 V. The array, the line drivers and clkbuf's
  output stage stay at or under 1.970 V at ff_cold. A fifth cut of sgen that met the
  pulse-width budget at the locked corners gave no pulses at ff, 85 C and 1.62 V and
  was not integrated (design notes).
- sgen's pulses are 22.6 to 23.5 % of the carrier period at ss_hot (25 +/- 1.5 % is the
  block's budget; block bench), and 25.5 to 26.6 % at ss_cold with VDDC at 1.59 V.
- The input buffer's CK from a 0.2 V input at ss_cold runs but does not swing fully
  (-0.015 to 1.25 V, bench clkbuf's margin run).
- Not built yet: nothing (every part of the specification is built; see signoff/pending for what is unmet).
