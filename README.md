# VETIQ: 2x7-bit RF-DAC quadrature modulator on SKY130

VETIQ is the transmit modulator of a 433.92 MHz sub-GHz IoT radio: an all-digital
orthogonal I/Q RF-DAC on SKY130 that delivers at least +3 dBm into 50 ohms with its
logic on the same die. Two 7-bit sign-magnitude codes, I and Q, each drive 63 unit
current cells (seven MSB cells of eight units, seven LSB cells of one). 25 % duty-cycle
quadrature clocks keep the I and Q cells apart in time before their drains are tied,
and the sign of an axis is set by exchanging its two differential pulses. The
technique comes from the 65 nm 2x13-bit all-digital I/Q RF-DAC modulator of the
reference paper; what changed here:

- a sub-GHz carrier, so static dividers make the quadrature from a 1.736 GHz input;
- an nfet_g5v0d10v5 cascode on each branch in place of series-capacitor swing limiting;
- 3+3 unary segmentation of the 6-bit magnitude;
- a lumped 1:2 balun with Q of 8, outside the drawn core.

```
            VDDC                                      VDDC                               VCAS
CLKIN ┤├─▶ clkbuf ─CK──▶ div4 ─P0 P90 P180 P270─▶ sgen ───IP IN QP QN (25 %)──▶ array I|Q ═RFP/RFN═▶ balun ─▶ 50 Ω
(50 Ω sine)    │   EN ─▶   └─CKR (fc/8)──┬──▶    ▲  └─ word latches ───IM IL QM QL─▶   ▲          ║
               └───────────CK (retiming)─┼──▶    │                                          comb MIM banks, T[3:0]
                                         ▼       │
        I[6:0] Q[6:0] ─▶ enc (logic, VDDD, clocked by CKR) ─ launched words ─┘
```

| block | file | what it is |
|---|---|---|
| clkbuf | ip/vetiq_clkbuf.spice | self-biased inverter clock input buffer (MIM coupling, res_high_po feedback) |
| div4 | ip/vetiq_div4.spice | TSPC twisted-ring divide-by-four (quadrature phases) and the frame clock CKR = fc/8 |
| sgen | ip/vetiq_sgen.spice | 25 % pulses from a seeded chain of CK retiming flip-flops, sign exchange behind them, line drivers, latch word store |
| array | ip/vetiq_array.spice, layout/vetiq_array.py | 2 x (7 MSB + 7 LSB) cells; each branch cascode, data switch, clock switch; drawn (klayout.db), extracted, fingers merged |
| comb | ip/vetiq_comb.spice | MIM shunt banks on RFP and RFN with four trim bits |
| core | ip/vetiq_core.spice | the five blocks wired, with the wire loads between them |
| logic | rtl/vetiq_enc.sv | binary-to-thermometer encoder with retiming, clocked by CKR (54.24 MHz) |
| bench | bench/, bench/blocks/ | balun, replica bias, reference modulator, harness, one ngspice deck a bench; block benches run by make targets |
| meas | meas/ | Python: DFT phasors, dBm and dBc, sidebands, EVM, pulse counting |
| model | model/ | the real-number SystemVerilog model (model/vetiq_model.sv, Icarus) and its command bench `model`: transistor sweeps at the corner, per-code tables, the 64-QAM burst and the agreement with the whole circuit (Python) |

## Results

Figures from ngspice with the kit's models, run by the project's benches under
`signoff`. The I and Q unit arrays are drawn (layout/vetiq_array.py) and every bench
simulates their extraction (Magic, capacitance only, fingers merged); clkbuf, div4,
sgen and the comb are schematics with junction areas and wire estimates. The table is
the verification run of this landing: `.ci/run` on a clean clone with an empty HOME,
commit "Design notes: the fourth and fifth cuts' sections say where they stand"
(sgen third cut, clkbuf fourth cut; later commits change documents, the design review
table and comment lines of bench/clock_running.spice only, nothing that the sign-off
run simulates). Rows still open stand in `signoff/pending`, with their reasons. The
datasheet (doc/datasheet.md) has the main curves.

| row | limit | tt | ss_hot | ss_cold | ff_cold | state |
|---|---|---|---|---|---|---|
| pout (dBm) | >= 3 | +6.89 | +5.58 | +6.68 | +7.55 | met |
| supply_power (mW) | <= 70 | 47.4 |  |  |  | met (tt only) |
| ripple (dBc) | <= -30 | -43.54 | -39.46 | -36.54 | -47.64 | met (attempt 3 of 3) |
| iq_phase (deg) | 87 to 93 | 89.64 | 89.82 | 89.73 | 89.65 | met |
| iq_phase_mismatch (deg) | 87 to 93 | 89.29 to 89.79 (8 samples) |  |  |  | met |
| carrier_leakage (dBc) | <= -40 | -78.79 | -79.87 | -79.42 | -78.07 | met |
| carrier_leakage_mismatch (dBc) | <= -40 | -78.95 to -78.70 (8 samples) |  |  |  | met |
| divider_start (input cycles) | <= 10 | 5 | 6 | 6 | 5 | met |
| function_tt (dB) | <= -26 | -36.46 |  |  |  | met |
| function (dB) | <= -26 | -36.46 | -36.70 | -34.90 | -36.10 | met |
| clkbuf_stability (deg) | >= 60 | 86.7 | 82.2 | 86.5 | 92.9 | met |
| clkbuf_startup (ns) | <= 1000 | 128.5 | 134.2 | 127.9 | 122.1 | met |
| evm (dB, model) | <= -26 | (-40.09) | -40.44 | -40.38 | (-39.10) | met (rows at ss_hot and ss_cold; signoff sim one corner at a time, branch model, not yet in a verification run) |
| evm_stretch (dB, model) | <= -30 | (-40.09) | -40.44 | -40.38 | (-39.10) | met (same runs) |
| model_amplitude (dB) | <= 0.5 | 0.136 | 0.149 | 0.116 | 0.146 | met (same runs) |
| model_phase (deg) | <= 3 | 1.109 | 1.053 | 1.140 | 1.351 | met (same runs) |
| logic_bench, logic_reset, logic_route, logic_setup, logic_hold |  |  |  |  |  | not built (logic bench, flow; next issue) |
| thin_oxide (V, own) | <= 1.98 | 1.972 | 1.793 | 1.812 | 2.159 | pending after three recorded attempts (ff_cold: sgen's flip-flops' inner nodes) |
| disabled_current (uA, own) | <= 100 | 29.4 | 29.0 | 25.3 | 30.3 | met |
| swap_glitches (pulses, own) | 0 | 0 | 0 | 0 | 0 | met |
| scoring_floor (dB, own) | <= -40 | -79.24 | -78.78 | -78.70 | -79.85 | met |
| carrier_leakage, array alone (dBc; vetiq_array) | <= -40 | -78.89 | -80.39 | -79.60 | -78.20 | met (SIGNOFF PASS) |

The spec check ended OPEN: every failure is on the pending list (thin_oxide, and the
next issue's model and logic rows). thin_oxide reaches 2.159 V at ff_cold at the slave
nodes of sgen's flip-flops (a slave pass gate's pMOS lifts a high slave node as CK
falls); the array's switches, sgen's line drivers and clkbuf's output stage stay at or
under 1.970 V there. Three cuts of sgen have been tried against it (design notes,
thin_oxide at ff_cold: three recorded attempts); the fifth, on branch sgen6, read
2.128 V but gave no line pulses at the crossing ff 85 C 1.62 V and was not integrated.
The planted div4 fault was caught (its four start runs, 388 s). signoff/vetiq_array.toml
ended SIGNOFF PASS in the same CI: DRC, LVS, extraction, carrier_leakage of the array
alone at the four corners, its planted fault caught.

What the benches changed in this landing (design notes, run time): the phase and ripple
benches start clkbuf's local supplies at their running level, as in use where the
clock runs before EN (bench/clock_running.spice), and so step and measure earlier
(phase 116 ns, ripple 150 ns); the leak bench's I-only window starts 4 cycles after the
load (51 ns); the clkbuf bench's loop-gain copy is dead in its transients. Against the
previous landing's run: iq_phase moved by -0.02 (tt), -0.05 (ss_hot), +0.02 (ss_cold)
and 0.00 deg (ff_cold), the ripple sideband by +0.12, -0.06, -0.02 and +0.12 dB, the
leakage by under 0.1 dB. At tt the phase moved 0.02 deg; the ripple sideband moved
0.12 dB, more than the 0.1 dB the issue asks a lever to stay within: the previous
run's own waveform read -43.20 to -43.75 dBc for two-period windows ending anywhere
from 120 to 201 ns, so the window's position alone moves it that much (design notes,
the clock path started at its running level).

Other figures of the same run: supply power at tt VDD 37.3 mW, VDDC 9.7 mW, bias
0.33 mW; I-only carrier +3.95 dBm (tt) to +2.71 dBm (ss_hot) in the leak bench. The
sgen third cut's pulses are narrower at ss_hot (22.6 to 23.5 % of the carrier in its
block bench, against a 25 +/- 1.5 % budget) and its lines swing to VDDL, about 60 mV
under VDDC. The drawn array alone (configuration vetiq_array): zero DRC errors in Magic
and KLayout, an LVS match, area 22,376 um2, and its planted fault (a clock-spine via
left out) caught by LVS.

## Sign-off

`signoff` (installed on the project's machines as /usr/local/bin/signoff; `signoff
help`) is a tool this project needs: it runs the benches at every corner and holds
each figure to the specification's locked limits. Only a last line of SIGNOFF PASS is
signed off. Until every row is met and every part built, a run ends SIGNOFF OPEN, and
what is not met or not built stands in `signoff/pending`, printed by CI.

## Commands

    make          # the main job: the whole circuit at tt (bench top: EVM; bench pout: output power)
    make test     # the test command of CI: pytest on meas/, then `signoff run` on each configuration
    make rtl      # the logic's builds (synthesised netlist, its SPICE, launch delay)
    make gds      # the drawn arrays' GDS and their extraction with the fingers merged
    make logic    # the logic's bench: the encoder self-checked around the model, and its reset test (Icarus)
    make model    # the model bench at tt (signoff sim); make model-plots redraws its
                  # datasheet plots; make model-record runs its longer record (outside CI)

Block benches (bench/blocks/, run outside CI by scripts/blockbench.py with signoff's
model header at each corner; each prints its figures): `make sgen-margins` (sgen's
setup, hold, load-strobe and data-line margins, widths, edges, skew, stress, slopes;
`make sgen-crossings`), `make slopes` (each block's delay and its slope against VDDC at
tt and ss_cold), `make cross` (clkbuf and div4 at the crossed corners), `make
clkbuf-supply`, `make comb-ac`, `make balun-ac`, `make bias-dc`.

`.ci/run` installs what the project uses, builds the logic and the drawn array from
source (`make rtl gds`) and runs `make test`.

## Run times

CPU of each run in the verification run of this landing (`.ci/run`, clean clone, 8
cores; one ngspice thread a run, at most 8 at once, so a run's time from its deck to
its log is its CPU time; no other simulation ran on the machine meanwhile):

| bench | simulated | CPU a run (tt; range over the runs) | runs in CI | CPU-minutes in CI |
|---|---|---|---|---|
| top | 296 ns, whole circuit with its logic and the reference modulator | 1,629 s (1,249 to 2,119) | 4 | 107 |
| pout | 100 ns, the logic as kit cells | 895 s (881 to 991) | 4 | 61 |
| ripple | 150 ns (clock path started at its running level) | 684 s (654 to 762) | 4 | 46 |
| phase | 116 ns (clock path started at its running level) | 496 s (472 to 562) | 12 (4 corners, 8 samples) | 99 |
| leak | 51 ns | 231 s (204 to 244) | 12 | 44 |
| start | 96 ns | 419 s (405 to 447) | 4, and 4 for the div4 fault (388 s) | about 54 |
| clkbuf | loop gain, a 27.12 MHz ripple transient read from 230 ns, 0.2 V input, 150 ns start-up | 317 s (315 to 328) | 4 | 21 |
| scoring | 294 ns, ideal modulators and output networks only | 11 s | 4 | 1 |
| model (branch model, not in this run) | whole circuit 163.5 ns, drawn array alone 2 x 316 ns, the model in Icarus | 842 s (856 ss_hot, 747 ss_cold, 898 ff_cold; signoff sim) | 4 | about 56 (not counted below) |
| array_leak (vetiq_array) | 76 ns, the extracted array alone | about 40 s | 4, with DRC, LVS, extraction and its fault | about 4 (the whole configuration) |
| total | | | | about 437 (previous landing about 525) |

Whole CI of the verification run: the spec check of signoff/vetiq.toml took 4,145 s
(69 minutes; previous landing 4,622 s), the div4 fault's four start runs 388 s, and
signoff/vetiq_array.toml about 2 minutes; the whole `.ci/run` 4,655 s (78 minutes;
previous landing 5,047 s). That is still over the 60 minutes allowed and the 30 aimed
at. This landing cut about 88 CPU-minutes (the clock path started at its running level
in the phase and ripple benches, the leak bench's window, the clkbuf bench's loop-gain
copy dead in its transients: its ff_cold run 328 s against 1,788), but the wall time
only by 6.5 minutes: signoff starts the benches in the order of the locked rows, so
the top bench's four runs start last (31 to 34 minutes in), from 43 minutes on only
they run, and the ff_cold one (35 minutes) ends the spec check at 69. The lever for the next landing is the top bench
itself: any event-driven XSPICE instance in its deck (the co-simulation's bridges;
even one analog-to-digital bridge on a 0 V source) makes it take about 1.5 time points
a 10 ps step with a fifth of them rejected; without them the same circuit runs at the
step cap in half the CPU (design notes, the top bench's run time).
