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

Every figure below is from the schematic (no block is drawn yet), simulated in ngspice
with the kit's models by the project's benches under `signoff`. The table is the
whole sign-off run named under it; rows still open stand in `signoff/pending`, with
their reasons. The datasheet (doc/datasheet.md) has the main curves.

Whole sign-off run of the first circuit (`.ci/run` on a clean clone, commit
"Top bench ends after the burst"; schematic, every block as transistors). "no output":
sgen's first cut misses its retiming at the slow corners, so no word loads and the
bench has no figure or a meaningless one. That run ended SIGNOFF FAIL only because
mismatch sample 8 of the phase and leak benches gave no figure (time step too small at
6.1 ns) while their rows were not yet in the pending list; they are now, and every
other miss was listed, so the same run now ends SIGNOFF OPEN. The planted fault (div4's
twist from Q2) was caught: 1000 cycles at every corner.

| row | limit | tt | ss_hot | ss_cold | ff_cold | state |
|---|---|---|---|---|---|---|
| pout (dBm) | >= 3 | +7.43 | no output | no output | +7.76 | pending (slow corners) |
| supply_power (mW) | <= 70 | 46.2 | | | | met (tt only) |
| ripple (dBc) | <= -30 | -30.10 | -9.4 | -5.7 | -38.7 | pending (slow corners; no margin at tt) |
| iq_phase (deg) | 87 to 93 | 90.97 | no output | no output | 90.22 | pending (slow corners) |
| iq_phase_mismatch (deg) | 87 to 93 | 89.8 to 91.7 (samples 1-7); sample 8 stops at 6.1 ns | | | | pending |
| carrier_leakage (dBc) | <= -40 | -123.5 | no output | no output | -124.6 | pending (slow corners; no drawn coupling) |
| carrier_leakage_mismatch (dBc) | <= -40 | -123.3 to -123.6 (samples 1-7); sample 8 stops | | | | pending |
| divider_start (cycles) | <= 10 | 5 | 6 | 6 | 5 | met |
| function_tt (dB) | <= -26 | -38.93 | | | | met |
| function (dB) | <= -26 | -38.93 | no output | no output | see below | pending (slow corners) |
| clkbuf_stability (deg) | >= 60 | 88.8 | 86.4 | 90.8 | 94.4 | met |
| clkbuf_startup (ns) | <= 1000 | 71.4 | 78.9 | 91.6 | 65.1 | met |
| evm, evm_stretch, model_* | | | | | | not built (model) |
| logic_* | | | | | | not built (logic bench, flow) |
| thin_oxide (V, own) | <= 1.98 | 1.846 | 1.666 | 1.039 | 2.026 | pending (ff_cold: driver overshoot) |
| disabled_current (uA, own) | <= 100 | 28.3 | 10.6 | 11.3 | 29.6 | met |
| swap_glitches (pulses, own) | 0 | 0 | no output | no output | see below | pending (slow corners) |
| scoring_floor (dB, own) | <= -40 | -56.5 | -56.1 | -56.1 | -56.9 | met |

ff_cold of the top bench: the run was still going when the run limit (then 60 minutes)
stopped it; the limit is now 100 minutes. The rows pout, iq_phase and carrier_leakage
are specified on the extracted arrays: no block is drawn yet, so these are schematic
figures, and the drawn array stands in the pending list. Other figures of the same runs:
at tt, VDD 39.8 mW, VDDC 6.0 mW, VDDD 0.06 mW, bias 0.33 mW; I-only carrier +4.63 dBm;
CK's delay moves -192 ps/V with VDDC (clkbuf bench).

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

Each bench at tt, as one `signoff sim signoff/vetiq.toml BENCH --corner tt` while
designing (integration runs; several ran side by side on the 8 cores, so
these are upper bounds):

| bench | simulated | run time at tt |
|---|---|---|
| top | 520 ns, whole circuit with its logic | 57 min (545 ns version) |
| pout | 100 ns, with the logic as kit cells | 27 min (118 ns version) |
| ripple | 101 ns | 16 min |
| phase | 97 ns | 12 min a sample (nine runs: tt and 8 mismatch samples) |
| leak | 97 ns | 13 min a sample (nine runs) |
| start | 96 ns | 7 min |
| clkbuf | loop gain, 3 short transients, 150 ns start-up | 6 min |
| scoring | 550 ns, ideal modulator and output network | 20 s |

Whole CI (`.ci/run` on a clean clone with an empty HOME, 8 cores): 109 minutes 49 s for this landing's run (the spec check 6,072 s, then the planted fault's four start runs, 486 s). That is
over the 30 minutes aimed at: the whole-circuit benches cost about 5 s of CPU a
simulated nanosecond (sgen alone is 1,052 of the core's 1,385 devices), and the top
bench's four corners take about an hour each.
