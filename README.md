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

## Results

Figures from ngspice with the kit's models, run by the project's benches under
`signoff`. The I and Q unit arrays are drawn (layout/vetiq_array.py) and every bench
simulates their extraction (Magic, capacitance only, fingers merged); clkbuf, div4,
sgen and the comb are schematics with junction areas and wire estimates. The table is
the verification run of this landing: `.ci/run` on a clean clone with an empty HOME,
commit "Pending: rows open after this landing" (later commits change documents, the
pending list, a comment in sgen's header, sgen's block bench, and two tidy-ups of meas/
that print the same figures from the same run data: nothing that the sign-off run
simulates). Rows still open stand in
`signoff/pending`, with their reasons. The datasheet (doc/datasheet.md) has the main
curves.

| row | limit | tt | ss_hot | ss_cold | ff_cold | state |
|---|---|---|---|---|---|---|
| pout (dBm) | >= 3 | +7.50 | +6.84 | +7.67 | +7.90 | met |
| supply_power (mW) | <= 70 | 49.3 |  |  |  | met (tt only) |
| ripple (dBc) | <= -30 | -35.75 | -30.68 | -29.29 | -40.58 | pending (ss_cold; attempt 2 of 3) |
| iq_phase (deg) | 87 to 93 | 89.51 | 89.69 | 89.49 | 89.62 | met |
| iq_phase_mismatch (deg) | 87 to 93 | 89.17 to 89.60 (samples 1-7); sample 8 stops at 6.29 ns |  |  |  | pending (sample 8) |
| carrier_leakage (dBc) | <= -40 | -79.15 | -80.55 | -79.99 | -78.47 | met |
| carrier_leakage_mismatch (dBc) | <= -40 | -79.05 to -79.28 (samples 1-7); sample 8 stops at 6.46 ns |  |  |  | pending (sample 8) |
| divider_start (input cycles) | <= 10 | 5 | 6 | 6 | 5 | met |
| function_tt (dB) | <= -26 | -37.29 |  |  |  | met |
| function (dB) | <= -26 | -37.29 | -37.35 | stops at 7.28 ns | stops at 7.28 ns | pending (ss_cold, ff_cold: no figure) |
| clkbuf_stability (deg) | >= 60 | 90.4 | 87.3 | 91.0 | 96.3 | met |
| clkbuf_startup (ns) | <= 1000 | 83.0 | 92.2 | 106.0 | 76.6 | met |
| evm, evm_stretch, model_amplitude, model_phase |  |  |  |  |  | not built (model; next issue) |
| logic_bench, logic_reset, logic_route, logic_setup, logic_hold |  |  |  |  |  | not built (logic bench, flow; next issue) |
| thin_oxide (V, own) | <= 1.98 | 1.867 | 1.687 | 1.701 | 2.058 | pending (ff_cold) |
| disabled_current (uA, own) | <= 100 | 29.4 | 29.1 | 25.3 | 30.3 | met |
| swap_glitches (pulses, own) | 0 | 0 | 0 | stops at 7.28 ns | stops at 7.28 ns | pending (ss_cold, ff_cold: no figure) |
| scoring_floor (dB, own) | <= -40 | -103.3 | -103.8 | -103.5 | -103.9 | met |

That run ended SIGNOFF FAIL for signoff/vetiq.toml only because four rows gave no
figure somewhere and were not yet in the pending list: function and swap_glitches
(the top bench stops at 7.28 ns at ss_cold and ff_cold, at the reference modulator's
repeated PULSE edge), iq_phase_mismatch and carrier_leakage_mismatch (mismatch sample 8
stops near 6.3 ns). They are listed now, with every other miss of the run (ripple at
ss_cold, thin_oxide at ff_cold, and the next issue's model and logic rows), so the same
results give SIGNOFF OPEN; nothing else failed. The planted div4 fault was caught at
every corner. make stopped after that configuration, so signoff/vetiq_array.toml did not
run in it; run alone on the same layout and schematic (by hand, while that run went on)
it ended SIGNOFF PASS: DRC, LVS, extraction, carrier_leakage at the four corners and its
planted fault caught. Causes and the fixes found for the open rows are in
doc/design-notes.md.

Other figures of the same run: supply power at tt VDD 39.9 mW, VDDC 9.1 mW, bias
0.33 mW; I-only carrier +4.51 dBm (tt) to +3.81 dBm (ss_hot) in the leak bench. The
drawn array alone (configuration vetiq_array): zero DRC errors in Magic and KLayout, an
LVS match, area 22,376 um2, and its planted fault (a clock-spine via left out) caught
by LVS.

## Sign-off

`signoff` (installed on the project's machines as /usr/local/bin/signoff; `signoff
help`) is a tool this project needs: it runs the benches at every corner and holds
each figure to the specification's locked limits. Only a last line of SIGNOFF PASS is
signed off. Until every row is met and every part built, a run ends SIGNOFF OPEN, and
what is not met or not built stands in `signoff/pending`, printed by CI.

## Commands

    make          # the main job: the whole circuit at tt (bench top: EVM; bench pout: output power)
    make test     # the test command of CI: pytest on meas/, then `signoff run` on each configuration
    make rtl      # the logic's builds (synthesised netlist, its SPICE, launch delay, Verilator model)
    make gds      # the drawn arrays' GDS and their extraction with the fingers merged

Block benches (bench/blocks/, run outside CI by scripts/blockbench.py with signoff's
model header at each corner; each prints its figures): `make sgen-margins` (sgen's
setup, hold, load-strobe and data-line margins, widths, edges, skew, stress, slopes;
`make sgen-crossings`), `make slopes` (each block's delay and its slope against VDDC at
tt and ss_cold), `make cross` (clkbuf and div4 at the crossed corners), `make
clkbuf-supply`, `make comb-ac`, `make balun-ac`, `make bias-dc`.

`.ci/run` installs what the project uses, builds the logic and the drawn array from
source (`make rtl gds`) and runs `make test`.

## Run times

CPU of each bench's run at tt (`/usr/bin/time` on one `signoff sim signoff/vetiq.toml
BENCH --corner tt --samples 0`, this landing's circuit with the extracted array; up to
ten runs shared the 8 cores, so these are upper bounds), and the runs in one CI:

| bench | simulated | CPU a run at tt | runs in CI | CPU-minutes in CI (at tt's cost) |
|---|---|---|---|---|
| top | 369 ns, whole circuit with its logic and the reference modulator | 2,081 s | 4 | 139 |
| pout | 100 ns, the logic as kit cells | 778 s | 4 | 52 |
| ripple | 101 ns | 406 s | 4 | 27 |
| phase | 79 ns | 315 s | 12 (4 corners, 8 samples) | 63 |
| leak | 61 ns | 254 s | 12 | 51 |
| start | 96 ns | 376 s | 4, and 4 for the div4 fault | 50 |
| clkbuf | loop gain, a 27.12 MHz ripple transient, 150 ns start-up | about 220 s (clkbuf designer's run) | 4 | 15 |
| scoring | 367 ns, ideal modulators and output networks only | 19 s | 4 | 1 |
| array_leak (vetiq_array) | 76 ns, the extracted array alone | about 40 s | 4, with DRC, LVS, extraction and its fault | 4 (the whole configuration: 3.5 CPU-minutes, 4.4 minutes) |
| total | | | | about 400 |

Whole CI of the verification run (`.ci/run` on a clean clone with an empty HOME, 8
cores, other designers' runs sharing the cores for its first half hour): 69 minutes to
the end of signoff/vetiq.toml (its spec check 3,792 s, the div4 fault's four start runs
330 s); signoff/vetiq_array.toml adds about 4.4 minutes (3.5 CPU-minutes, run alone).
That is over the 30 minutes aimed at and the 60 allowed: signoff starts the top bench
after the pout, ripple, phase, leak and start runs, so its four 35-minute runs end the
check. Next: a shorter top bench (fewer or shorter symbols) and the sgen third cut's
fewer time points are the levers; the 20 ps step cap saves only 10 % on top (design
notes).
