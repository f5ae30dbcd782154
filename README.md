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
| flow | flow/ | the encoder through the stock sky130hd OpenROAD flow (config.mk, constraint.sdc, flow.sh): routed, timed at the slow and fast Liberty corners with a 5 % derate; the launch delay the benches use |
| bench | bench/, bench/blocks/, scripts/top_bench.py | balun, replica bias, reference modulator, harness, one ngspice deck a bench (the top and scoring benches run their logic in Icarus first, scripts/top_bench.py); the logic's self-checking bench and reset test (bench/logic_tb.sv, bench/logic_reset.sv); block benches run by make targets |
| meas | meas/ | Python: DFT phasors, dBm and dBc, sidebands, EVM, pulse counting, thin-oxide stress over every device of a deck |
| model | model/ | the real-number SystemVerilog model (model/vetiq_model.sv, Icarus) and its command bench `model`: transistor sweeps at the corner, per-code tables, the 64-QAM burst and the agreement with the whole circuit (Python) |

## Results

Figures from ngspice with the kit's models, run by the project's benches under
`signoff`. The I and Q unit arrays are drawn (layout/vetiq_array.py) and every bench
simulates their extraction (Magic, capacitance only, fingers merged); clkbuf, div4,
sgen and the comb are schematics with junction areas and wire estimates; the model's
rows come from the model (its tables from transistor sweeps of the extracted array
with sgen's pulses at the same corner); the logic's rows from Icarus and the routed
encoder. The table is the verification run of this landing: `.ci/run` on a clean
clone with an empty HOME, commit "Run time: phase bench at a 15 ps cap" (0dbfac1).
Later commits change documents, plots, comments of bench/pout.sp, and the logic
benches' sources (one shared random-code generator, bench/logic_rand.svh, in place of
two copies: rerun after the change with the same 15,736 checks and 0 failures, 8,452
reset reads and 0 unknowns, and 1,186 failures under the planted encoder fault; pytest
passes), and one ngspice runner (meas/ngspice.py) in place of the two that the top and
model benches each had (rerun after the change, signoff sim at tt: top -33.17 dB and no
swap glitch, model -40.09 dB, 0.142 dB and 1.102 deg, scoring -76.52 dB, the
verification run's figures to the last digit). Rows still open stand in `signoff/pending`, with their reasons. The datasheet
(doc/datasheet.md) has the main curves.

| row | limit | tt | ss_hot | ss_cold | ff_cold | from | state |
|---|---|---|---|---|---|---|---|
| function_tt (dB) | <= -26 | -33.17 |  |  |  | extracted | met |
| function (dB) | <= -26 | -33.17 | -33.21 | -31.44 | -33.08 | extracted | met |
| evm (dB) | <= -26 |  | -40.44 | -40.38 |  | model | met |
| evm_stretch (dB, stretch) | <= -30 |  | -40.44 | -40.38 |  | model | met |
| model_amplitude (dB) | <= 0.5 | 0.142 | 0.149 | 0.115 | 0.143 | model against extracted | met |
| model_phase (deg) | <= 3 | 1.102 | 1.065 | 1.153 | 1.373 | model against extracted | met |
| pout (dBm) | >= 3 | +6.90 | +5.80 | +6.75 | +7.43 | extracted | met |
| supply_power (mW) | <= 70 | 47.27 |  |  |  | extracted | met (tt only) |
| ripple (dBc) | <= -30 | -43.36 | -38.82 | -36.28 | -47.92 | extracted | met (attempt 3 of 3) |
| iq_phase (deg) | 87 to 93 | 89.61 | 89.66 | 89.68 | 89.64 | extracted | met |
| iq_phase_mismatch (deg) | 87 to 93 | 89.26 to 89.76 (8 samples) |  |  |  | extracted | met |
| divider_start (input cycles) | <= 10 | 5 | 6 | 6 | 5 | extracted | met |
| carrier_leakage (dBc) | <= -40 | -78.79 | -79.87 | -79.42 | -78.07 | extracted | met |
| carrier_leakage_mismatch (dBc) | <= -40 | -78.95 to -78.70 (8 samples) |  |  |  | extracted | met |
| clkbuf_stability (deg) | >= 60 | 86.7 | 82.2 | 86.5 | 93.0 | schematic | met |
| clkbuf_startup (ns) | <= 1000 | 128.5 | 134.2 | 127.3 | 122.1 | schematic | met |
| logic_bench (checks) | 0 | 0 of 15,736 |  |  |  | RTL and model, Icarus | met |
| logic_reset (outputs) | 0 | 0 |  |  |  | RTL, Icarus | met |
| logic_route (violations) | 0 | 0 |  |  |  | routed | met |
| logic_setup (ns) | >= 0 | 2.335 (slow 2.370, fast 2.335) |  |  |  | routed, extracted RC | met |
| logic_hold (ns) | >= 0 | 0.124 (slow 0.229, fast 0.124) |  |  |  | routed, extracted RC | met |
| thin_oxide (V, own) | <= 1.98 | 2.349 | 2.172 | 2.058 | 2.446 | extracted | unmet, pending (CR-1: every 1.8 V device now) |
| disabled_current (uA, own) | <= 100 | 29.4 | 29.0 | 25.3 | 30.3 | extracted | met |
| swap_glitches (pulses, own) | 0 | 0 | 0 | 0 | 0 | extracted | met |
| scoring_floor (dB, own) | <= -40 | -76.52 | -76.09 | -76.00 | -77.15 | bench sources | met |
| carrier_leakage, array alone (dBc; vetiq_array) | <= -40 | SIGNOFF PASS (2 of 2 items) |  |  |  | extracted | met |

The spec check ended OPEN: every row is met but thin_oxide, which is pending. Since
CR-1 its figure covers every terminal pair of every 1.8 V device of the whole circuit,
and it is worst everywhere in the encoder's kit cells (an or3_1's floating pMOS stack
node kicked about 0.47 V over VDDD at a CKR edge); sgen's flip-flops (2.126 V tt) and
div4's TSPC nodes (2.091 V tt) are over the limit too, as the review of the corners
landing found. The three planted faults of signoff/vetiq.toml were caught (div4's
twist: divider_start; IM2 crossed with IL2 at sgen's word store: function_tt, -21.56
dB at tt in a run outside CI; the encoder's thermometer off by one at a segment
boundary: logic_bench, 1,186 failed checks), in 776 s. signoff/vetiq_array.toml ended
SIGNOFF PASS in the same CI: DRC, LVS, extraction, carrier_leakage of the array alone,
its planted fault (a clock-spine via left out) caught by LVS. In this clone signoff's
lock check said "N/A: there is no ../shared/lock"; `signoff lock` in the project's own
checkout passes.

Other figures of the same run: supply power at tt VDD 37.32 mW, VDDC 9.56 mW, VDDD
0.07 mW, bias 0.33 mW; with EN = 0, VDD 29.4 uA, VDDC 3,828 uA, VDDD 0.002 uA, the
bias's reference 182 uA (CR-5). The power bench runs with `.option bypass=1`, which
reads the fast corner's VDDC power 21 % high and pout 0.12 dB low against the same
deck without it, and reads VDDC low at the slow corners (design notes, the power
bench's run time: bypass): the datasheet takes the split at tt and ff_cold from runs
without it and gives no VDDC figure at ss_hot and ss_cold. The sgen third cut's
pulses are narrower at ss_hot (22.6 to 23.5 % of the carrier in its block bench, an
earlier landing, against a 25 +/- 1.5 % budget; CR-4, not worked on in this landing).

## Sign-off

`signoff` (installed on the project's machines as /usr/local/bin/signoff; `signoff
help`) is a tool this project needs: it runs the benches at every corner and holds
each figure to the specification's locked limits. Only a last line of SIGNOFF PASS is
signed off. Until every row is met and every part built, a run ends SIGNOFF OPEN, and
what is not met or not built stands in `signoff/pending`, printed by CI.

## Commands

    make          # the main job: the whole circuit at tt (bench top: EVM; bench pout: output power)
    make test     # the test command of CI: pytest (tests/), and `signoff run` on each configuration (make -j2 test runs them side by side)
    make rtl      # the logic's builds (synthesised netlist, its SPICE; the flow, and the launch delay from its routed netlist)
    make flow     # the flow's figures (routing violations, slacks at both Liberty corners, launch delay)
    make gds      # the drawn arrays' GDS and their extraction with the fingers merged
    make logic    # the logic's bench: the encoder self-checked around the model, and its reset test (Icarus)
    make model    # the model bench at tt (signoff sim); make model-plots redraws its
                  # datasheet plots; make model-record runs its longer record (outside CI)

Block benches (bench/blocks/, run outside CI by scripts/blockbench.py with signoff's
model header at each corner; each prints its figures): `make sgen-margins` (sgen's
setup, hold, load-strobe and data-line margins, widths, edges, skew, stress, slopes;
`make sgen-crossings`), `make slopes` (each block's delay and its slope against VDDC at
tt and ss_cold), `make cross` (clkbuf and div4 at the crossed corners), `make
clkbuf-margin` (clkbuf's 27.12 MHz ripple sensitivity and its 0.2 V input margin),
`make clkbuf-supply`, `make comb-ac`, `make balun-ac`, `make bias-dc`.

`.ci/run` installs what the project uses, builds the logic (through the flow) and the
drawn array from source (`make -j2 rtl gds`) and runs `make -j2 test` (pytest beside
the sign-off runs; the drawn array's configuration beside the main one).

## Run times

CPU of each run in the verification run of this landing (`.ci/run`, clean clone, 8
cores; one ngspice thread a run, at most 8 at once, so a run's time from its deck to
its log is its CPU time; no other simulation ran on the machine meanwhile):

| bench | simulated | CPU a run (tt; range over the runs) | runs in CI | CPU-minutes in CI |
|---|---|---|---|---|
| top | logic in Icarus, then 6 ns to CKR's first rise, then 296 ns at a 20 ps cap, whole circuit and reference modulator | 958 s (809 to 1,235) | 4, and 1 for the sgen fault | 65, and 13 |
| model | whole circuit 163.5 ns, drawn array alone 2 x 316 ns, the model in Icarus | 933 s (910 to 1,011) | 4 | 63 |
| pout | 100 ns, the logic as kit cells, bypass | 832 s (796 to 873) | 4 | 55 |
| ripple | 120 ns (clock path started at its running level) | 514 s (508 to 604) | 4 | 36 |
| phase | 77.5 ns at a 15 ps cap (clock path started at its running level) | 255 s (246 to 346) | 12 (4 corners, 8 samples) | 53 |
| leak | 51 ns | 209 s (179 to 209) | 12 | 40 |
| start | 95.7 ns at a 20 ps cap | 242 s (220 to 302) | 4, and 4 for the div4 fault | 17, and about 16 |
| clkbuf | loop gain, 150 ns start-up | 72 s (66 to 72) | 4 | 5 |
| scoring | logic in Icarus, 294 ns of ideal modulators and output networks | 12 s | 4 | 1 |
| logic, flow | Icarus; OpenSTA on the routed encoder | 12 s; 3 s | 1 each | under 1 |
| array_leak (vetiq_array) | 76 ns, the extracted array alone | about 40 s | 4, with DRC, LVS, extraction and its fault | about 4 (the whole configuration) |
| builds, pytest | the flow (4 cores), the array's GDS and extraction; 46 cases | about 150 s; 115 s | 1 | about 8 |
| total | | | | about 362 (`time`: 361.7 CPU-minutes; previous landing about 437) |

Whole CI of the verification run: 3,517 s (58.6 minutes; previous landing 4,655 s):
the spec check of signoff/vetiq.toml 2,599 s, its three faults 776 s (the sgen fault's
one top run at tt sets it), signoff/vetiq_array.toml beside them (about 3 minutes),
the builds about 4 minutes, pytest beside the spec check. This landing added the model
bench (63 CPU-minutes), the logic bench and the flow, and cut about 140 CPU-minutes
elsewhere: the top bench without any XSPICE instance (its logic in Icarus first) and
at a 20 ps cap, sgen's local supplies started at their running level in the phase and
ripple benches (decks 116 and 150 ns long before, 77.5 and 120 now), 15 and 20 ps caps
in the phase and start benches, the clkbuf bench's margin transients moved to a block
bench, bypass in the power bench. What each lever moved is in the design notes (run
time). On a 2-core machine the same 362 CPU-minutes would not fit CI's 120 minutes;
the 240 CPU-minutes aimed at are still ahead.

