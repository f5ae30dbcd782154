# VETIQ datasheet

2x7-bit RF-DAC quadrature modulator for the 433.92 MHz transmitter of a sub-GHz IoT
radio, on SKY130, with its logic on the same die.

Every figure in this datasheet names the run that made it and whether it comes from
the model, from schematics or from the extracted layout. Unless a row says otherwise
the figures are from the verification run of this landing: `.ci/run` on a clean clone
with an empty HOME, commit 0dbfac1 ("Run time: phase bench at a 15 ps cap"), whose sign-off run of signoff/vetiq.toml
simulates the I and Q unit arrays as drawn and extracted (Magic, capacitance only,
fingers merged) and clkbuf, div4, sgen and the comb as schematics with junction areas
and wire estimates ("extracted array" below). The model's figures come from the same
run's model bench; the logic's from the flow that the same run built.

## 1. Description

VETIQ turns two 7-bit sign-magnitude codes, I and Q, into a 433.92 MHz carrier

    out(t) = Re{ G (I + jQ) exp(j (2 pi fc t + theta0)) },   I, Q in -63..+63,

into a 1:2 balun and 50 ohms, from a 1735.68 MHz input clock. The codes are sampled on
the rising edge of CKR (54.24 MHz, fc / 8), which the IP makes from the carrier and
gives to the baseband. Each axis drives 63 unit current cells (seven MSB cells of
eight units and seven LSB cells of one, all unary), switched by 25 % duty-cycle
quadrature pulses so that the I and Q cells never conduct at once.

## 2. Technique, and what changed from the 65 nm original

The reference paper (an all-digital I/Q RF-DAC-based modulator, 2x13 bits, in 65 nm
CMOS) drives I and Q unit cells with 25 % duty-cycle quadrature clocks, so that the I
and Q cells are never on together and their drains can be tied; the sign of an axis
swaps its differential clock phases. VETIQ keeps that and changes:

- the carrier is sub-GHz, so a static TSPC divide-by-four makes the four phases from a
  1.736 GHz input: no polyphase filter and no high-speed dynamic divider;
- each branch has an nfet_g5v0d10v5 cascode in place of series-capacitor swing
  limiting: the drains swing about VDD +/- 0.6 V on a 5 V oxide, the 1.8 V switches
  below stay near VDDC, and the cascode sets the unit current from a replica bias, so
  the output follows a reference rather than the corner;
- the 6-bit magnitude is split 3+3 into seven MSB cells of eight units and seven LSB
  cells of one, all unary, so no binary-weighted cell glitches and the encoder is a
  pair of 3-bit thermometers;
- the combiner is a lumped 1:2 balun with Q of 8 outside the drawn core, tuned by the
  core's MIM shunt banks with four trim bits (T = 1000, chosen once at tt).

## 3. Pins

The pins of the IP (vetiq_core and the encoder):

| pin | dir | meaning |
|---|---|---|
| VDD | supply | RF supply, through the balun's centre tap to the drains; the comb's bias |
| VDDC | supply | clock path: clkbuf, div4, sgen |
| VDDD | supply | logic |
| VSS | ground | one ground for all |
| CLKIN | in | 1735.68 MHz sine, 0.4 V amplitude behind 50 ohms (AC-coupled inside) |
| VCAS | in | cascode bias, from a replica bias (one LSB branch fed with a reference current) |
| EN | in | 1 runs; 0 holds the divider, forces the four pulses low, clears the words and resets the logic |
| I[6:0], Q[6:0] | in | sign-magnitude codes (bit 6 = 1 negative), sampled on CKR's rising edge |
| CKR | out | 54.24 MHz frame clock for the baseband |
| T[3:0] | in | combiner trim, static |
| RFP, RFN | out | differential RF to the balun's primary |

## 4. Operating conditions

The IP is specified over the corners below; every row of section 5 is held at each of
them. The trim code is chosen once at tt and held.

| corner | process | supply | temperature | resistors and capacitors |
|---|---|---|---|---|
| tt | typical | 1.80 V | 27 C | typical |
| ss_hot | slow | 1.62 V | 85 C | high |
| ss_cold | slow | 1.62 V | -40 C | high |
| ff_cold | fast | 1.98 V | -40 C | low |

## 5. Characteristics

The specification's rows at each corner, with the bench that made each figure and its
source (E: extracted array, the other blocks schematics; M: the model, its tables from
E sweeps at the same corner; L: the logic's own benches and flow).

| characteristic (row) | limit | tt | ss_hot | ss_cold | ff_cold | bench | from |
|---|---|---|---|---|---|---|---|
| output power into 50 ohms, I = Q = +63 (pout) | >= +3 dBm | +6.90 dBm | +5.80 | +6.75 | +7.43 | pout | E |
| supply power, I = Q = +63 (supply_power) | <= 70 mW | 47.27 mW | | | | pout | E |
| sideband from 30 mV at 27.12 MHz on VDDC, I = Q = +32 (ripple) | <= -30 dBc | -43.36 dBc | -38.82 | -36.28 | -47.92 | ripple | E |
| I/Q phase, Q-only against I-only full scale (iq_phase) | 87 to 93 deg | 89.61 deg | 89.66 | 89.68 | 89.64 | phase | E |
| the same, 8 mismatch samples at tt (iq_phase_mismatch) | 87 to 93 deg | 89.26 to 89.76 deg | | | | phase | E |
| carrier at code zero against I-only full scale (carrier_leakage) | <= -40 dBc | -78.79 dBc | -79.87 | -79.42 | -78.07 | leak | E |
| the same, 8 mismatch samples (carrier_leakage_mismatch) | <= -40 dBc | -78.95 to -78.70 dBc | | | | leak | E |
| the same, the drawn array alone (configuration vetiq_array) | <= -40 dBc | met, SIGNOFF PASS | | | | array_leak | E |
| input cycles from EN to ordered phases, worst of four EN timings (divider_start) | <= 10 | 5 | 6 | 6 | 5 | start | E |
| whole circuit with its logic, 12-frame code sequence, every carrier cycle against a reference modulator (function_tt, function) | <= -26 dB | -33.17 dB | -33.21 | -31.44 | -33.08 | top | E |
| model's 64-QAM burst, 1,024 symbols, no predistortion, after the matched filter (evm; evm_stretch) | <= -26 dB (-30) | -40.09 dB | -40.44 | -40.38 | -39.10 | model | M |
| model against the whole circuit, eight codes, amplitude (model_amplitude) | <= 0.5 dB | 0.142 dB | 0.149 | 0.115 | 0.143 | model | M, E |
| the same, phase (model_phase) | <= 3 deg | 1.10 deg | 1.07 | 1.15 | 1.37 | model | M, E |
| input buffer's bias-loop phase margin (clkbuf_stability) | >= 60 deg | 86.7 deg | 82.2 | 86.5 | 93.0 | clkbuf | schematic |
| input buffer's start-up from a supply ramp (clkbuf_startup) | <= 1000 ns | 128.5 ns | 134.2 | 127.3 | 122.1 | clkbuf | schematic |
| logic's self-checking bench, failed checks of 15,736 (logic_bench) | 0 | 0 | | | | logic | L |
| logic's outputs unknown after reset (logic_reset) | 0 | 0 | | | | logic | L |
| violations after detailed routing (logic_route) | 0 | 0 | | | | flow | L |
| setup and hold slack, slow and fast Liberty corners, 5 % derate (logic_setup, logic_hold) | >= 0 | 2.335 ns, 0.124 ns | | | | flow | L |
| largest voltage across any two terminals of a 1.8 V device (own row thin_oxide) | <= 1.98 V | 2.349 V | 2.172 | 2.058 | 2.446 | pout | E, unmet |
| VDD current with EN = 0 after running (own row disabled_current) | <= 100 uA | 29.4 uA | 29.0 | 25.3 | 30.3 | start | E |
| clock-line pulses out of place through the sign changes (own row swap_glitches) | 0 | 0 | 0 | 0 | 0 | top | E |

The model's EVM at tt and ff_cold is printed by the same runs but judged only at the
slow corners, as the specification states it. Each model figure takes its tables from
sweeps of the extracted array with sgen's pulses recorded in the whole circuit at that
corner.

![output power and EVM at the four corners](corners.png)

Output power (row pout) and EVM of the whole circuit (rows function_tt, function) and
of the model's burst (row evm; the model bench prints its figure at the slow corners
only into the sign-off table) at each corner (scripts/corner_plot.py on the
verification run's values.csv).

## 6. Supplies and their currents

Enabled, at full code (I = Q = +63; bench pout, E):

| supply | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| VDD (drains, through the balun's centre tap, and the comb's bias) | 37.27 mW | 29.72 | 33.51 | 44.50 |
| VDDC (clkbuf, div4, sgen) | 9.71 mW | | | 12.09 |
| VDDD (the encoder, kit cells) | 0.07 mW | 0.04 | 0.01 | 0.03 |
| replica bias (bench) | 0.33 mW | 0.30 | 0.30 | 0.36 |
| total | 47.37 mW | | | 56.98 |

tt and ff_cold: signoff sim of bench pout without `.option bypass=1` (this landing,
outside the verification run), whose tt total the verification run's 47.27 mW agrees
with to 0.2 %; ss_hot and ss_cold: the verification run, whose power bench has bypass
on. The power bench's bypass misreads VDDC at the slow corners as well as at ff_cold
(VETIQ design notes, the power bench's run time: bypass), so no VDDC figure or total
is given there.

Disabled (EN = 0 after running at full code, mean from 10 to 20 ns after EN falls; bench start, E):

| supply | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| VDD | 29.4 uA | 29.0 | 25.3 | 30.3 |
| VDDC | 3,828 uA | 2,818 | 2,891 | 5,771 |
| VDDD | 0.002 uA | 0.002 | 0.000 | 0.001 |
| replica bias's reference (bench) | 182 uA | 182 | 182 | 182 |

EN = 0 is not yet a power-down: sgen's two bleeds (on while EN = 0) and clkbuf, which
keeps running, draw about 3.8 mA from VDDC, and the bench's replica bias its 182 uA
reference current. A power-down mode (bleeds only from EN's rise to the first load,
clkbuf with an enable) is planned once the specification is built.

## 7. Timing

- The logic samples I and Q on CKR's rising edge and launches the previous frame's
  words (sign and 3+3 thermometer bits) on the next rising edge; sgen takes each
  axis's word after CKR's fall, four carrier cycles after the launch, in an idle
  quarter of that axis, and sign and magnitude act on the same, next pulse.
- The flow bounds the launch to 3 carrier cycles (6.914 ns): the routed words land
  0.56 ns (fast corner, earliest) to 1.81 ns (slow corner, latest) after CKR's rise
  (section 9).
- After EN rises, the logic's reset is released by two CKR edges; the first code is
  sampled on the third and launched on the fourth (about 58 ns after EN).

### Start-up and the carrier's phase after EN

EN = 0 holds the divider in state 00, forces the four pulse lines low and clears the
words. When EN rises, the divider's ring moves on the first rising CK edge that its
flip-flops see after EN, and P0 rises about 0.23 ns after that edge (bench start, tt,
E: EN through a kit buffer cell; at four EN timings a quarter CK period apart, an edge
44 or 188 ps after EN reached VDD / 2 was missed and the next taken, an edge 333 or 477
ps after it was taken; previous landing). The carrier therefore starts in one of four
phases 90 degrees apart against CLKIN, fixed for the run, set by where EN falls within
the CK period. The phases are in order within 5 (tt, ff_cold) to 6 (ss_hot, ss_cold) input cycles of EN at every
corner (row divider_start). sgen drives the lines from each axis's first word load,
after CKR's first fall (about 10 ns after EN), with whole pulses only. A transmitter
that needs a known start phase retimes EN on CLKIN.

The clock path's local supplies settle to their running drop with time constants of
20 to 33 ns. With the clock running before EN, as in use, clkbuf's supplies have
settled, and what is left after EN is sgen's own: after the first load the carrier's
phase is within 1 deg of its final value after 5 carrier cycles at tt, 6 at ss_cold
and 4 at ff_cold, and within 0.3 deg after 9, 21 and 5 (bench phase with the clock
path at its running level, I-only, E, runs outside CI of the previous landing; VETIQ
design notes, the clock path started at its running level).

## 8. The model

The real-number model (model/vetiq_model.sv, SystemVerilog, Icarus) counts each axis's
units from the words it is given (8 for each MSB bit, 1 for each LSB bit, signed by
the sign bit), never from a binary code; takes each axis's settled output phasor at that
count from a table; sums the I and Q phasors; and passes the sum through the output
network's response, ten complex taps a carrier cycle. It takes the words at CKR's fall,
as sgen does, and acts from the next carrier cycle. Its tables come, at each corner,
from the command bench `model`: one whole-circuit run at eight codes that records
sgen's four pulses, two sweeps of the extracted array alone driven by those pulses
(every code of an axis, one carrier cycle each, solved through the measured step
response), then the model in Icarus behind the encoder's RTL (VETIQ design notes, the
model bench). Its figures are in section 5.

The agreement codes (I, Q): (5,3), (-7,8), (8,-7), (-21,-42), (57,-56), (-56,-57),
(63,63), (-42,21): four quadrants, full scale, an LSB-only code, both sides of 7|8 and
56|57, unequal MSB and LSB counts; each held one frame, its last four carrier cycles
compared. The two axes do not quite add at small codes ((1,1) reads 2.9 deg and 0.36
dB off the sum in the array alone), which a table per code and axis cannot hold; it
sets the phase figure. Over 24 codes through the whole circuit at tt (`make
model-record`, outside CI), every code from 8 units up agrees within 0.054 dB and
0.75 deg; (-1,4) reads 0.26 dB and 2.80 deg.

![model table](model_table.png)

Each axis's settled output against its code (the model bench's table at tt, the
verification run): amplitude, its difference from the straight line through -63 and
+63 in that line's units (the middle codes stand up to 0.7 unit over it: the array
compresses the large codes), and its phase against code +63's. The phase of the codes
under about 5 units is partly the one-cycle sweep's (design notes).

![model constellation](model_constellation.png)

The model's burst at tt after the matched filter (1,024 symbols of 64-QAM at 6.78
Msymbol/s, root-raised-cosine roll-off 0.35, one code a frame), one mark a symbol,
normalised by the best-fit gain (scripts/plot_model.py on the verification run's tt
folder).

![top constellation](top_constellation.png)

The whole circuit's code sequence at tt (bench top, the verification run), one mark a
frame (the mean of each frame's carrier cycles after the first, normalised by the
best-fit gain), against the codes (scripts/plots.py). The small codes (7 + 8j, -8 - 7j,
-1 + 15j) stand 3 to 5 % out from the large ones, the same compression.

![pulses](top_pulses.png)

The four 25 % pulses at the array in the sequence, one CK period (576 ps) each, in the
order IP, QN, IN, QP (same run).

## 9. The logic

The encoder (rtl/vetiq_enc.sv) samples I and Q on CKR's rise and launches the previous
frame's sign and 3+3 thermometer words; EN = 0 resets it asynchronously, and two
flip-flops on CKR release it. It goes through the stock sky130hd OpenROAD flow by
flow/flow.sh (`make flow`, which `make rtl` runs), repaired and timed at ss_100C_1v60
and ff_n40C_1v95 with a 5 % derate (flow/constraint.sdc); the bench flow times the
routed layout with parasitics extracted by OpenRCX (sky130A's max rules at the slow
corner, min at the fast one). Figures of the verification run:

| figure | value |
|---|---|
| violations after detailed routing (DRC and antenna) | 0 |
| worst setup slack, both corners | 2.335 ns (fast corner: EN's assert, bounded to one carrier cycle; slow corner 2.370 ns) |
| worst hold slack, both corners | 0.124 ns (fast corner: removal of the synchronised reset release; slow 0.229 ns) |
| launch: words after CKR's rise at the pin, 70 fF each | 1.811 ns at the slow corner (the benches' launch delay); 0.56 ns at the fast one (flow run of the branch that built it); bound 3 carrier cycles, 6.914 ns |
| cells, area | 125 cells, 1,746.7 um2 (tap and fill cells aside); die 59.5 x 59.5 um |
| self-checking bench (bench/logic_tb.sv, Icarus, around the model's ideal modulator) | 15,736 checks of words, signs, latency and the model's output phasor, 0 failed |
| reset test (bench/logic_reset.sv) | 8,452 reads of the 30 outputs from EN's first fall, 0 unknown |

![encoder layout](enc_layout.png)

The routed encoder (the flow's own picture, scaled by `make doc/enc_layout.png`): the
flow placed the pins itself, on all four sides.

## 10. Layout and area

| part | area | source |
|---|---|---|
| I and Q unit arrays, drawn (layout/vetiq_array.py), with the clock spine, data tracks and dummy ring | 22,376 um2 | drawn; DRC clean in Magic and KLayout, LVS match (configuration vetiq_array, this run) |
| clkbuf's two filters: 26 MOS capacitors, each ten 98 x 2 um devices (2 um channels) | 50,960 um2 of gate (0.051 mm2) | schematic, not drawn |
| sgen's two filters (VDDF 1 nF, VDDL 670 pF): 3,968 and 2,646 MOS capacitors of 6 x 5 um | 198,420 um2 of gate (0.198 mm2) | schematic, not drawn |
| encoder, routed (stock sky130hd flow) | 1,747 um2 of cells, die 59.5 x 59.5 um | routed layout (section 9) |

The filters' MOS capacitance (about 0.25 mm2 of gate) is eleven times the drawn array:
it buys the ripple row (a 30 mV, 27.12 MHz ripple on VDDC reaches the clock path's
stages at about a fifth of its size) and the thin-oxide margin of the line drivers and
clkbuf's output stage; in layout a MIM over the MOS capacitors can add capacitance in
the same area.

![array layout](array_layout.png)

The drawn I and Q arrays (scripts/array_png.py on the GDS that `make gds` draws).

## 11. Known limits of this circuit

- Thin-oxide stress (own row thin_oxide, pending): since the figure covers every 1.8 V
  device it is over 1.98 V at every corner, worst in the encoder's kit cells (an
  or3_1's floating pMOS stack node kicked about 0.47 V over VDDD: 2.349 V at tt, 2.446
  V at ff_cold), then sgen's flip-flops (2.126 V at tt as EN starts the clock path;
  2.365 V at ff_cold) and div4's TSPC nodes (2.091 V at tt, 2.286 V at ff_cold). Three
  cuts of sgen have been tried against it (design notes); div4's nodes and the logic's
  cells are next, once the specification is built.
- sgen's pulses are 22.6 to 23.5 % of the carrier period at ss_hot (25 +/- 1.5 % is the
  block's budget; block bench, an earlier landing), and 25.5 to 26.6 % at ss_cold with
  VDDC at 1.59 V.
- EN = 0 draws 2.8 to 5.8 mA from VDDC (section 6): not a power-down yet.
- The input buffer's 0.2 V input margin at ss_cold: CK swings 1.581 V on 1.62 V now
  (make clkbuf-margin, this landing, schematic; 1.24 V before the filters' channels
  were cut to 2 um), over 100-110 ns.
- The model's small codes: under about 5 units its table's phase is partly the sweep's
  own, and the two axes' interaction at small codes is not in the model (section 8).
- Not built: nothing of the specification; what is unmet stands in signoff/pending.
