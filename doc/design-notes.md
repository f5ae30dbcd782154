# VETIQ design notes

Each design failure met, with its cause and fix, and each recorded attempt at a missed
limit. Figures name the run that made them (bench, corner, schematic or extracted).

## Whole-circuit benches too slow to run (first integration)

- Seen: the first pout run (schematic, tt, 2 ps maximum step, MSB cells as eight unit
  instances, word flip-flops in the phase and leak benches) had not finished 125 ns
  in 15 minutes. A 10 ns piece of the ripple bench (about 1,500 devices) showed why:
  100 s of netlist expansion (the kit's continuous models give each device some 250
  lines: 398,000 lines in all), then 105 s for 10 ns of transient at 4.5 Newton
  iterations a time point, half of it in Sparse 1.3's factorisation.
- Fixes: KLU as the linear solver (`[spice] options = "klu"`: the same 10 ns in 53 s);
  MSB cells as one eight-finger device a branch position (W x 8, nf x 8, which the
  architecture allows; 756 array devices become 168); static and stepped words through
  kit buffers rather than flip-flops (the benches step them where the logic would
  launch, and meas/post.py checks that they do); 10 ps maximum step; benches cut to
  the length their windows need.

## Second review, case 1: the EVM scoring read the output network as error

- Seen (bench scoring, ideal modulator behind the comb, balun and 50 ohms, ngspice,
  tt, integration run, not kept): each carrier cycle scored against the codes, first cycle
  after a load left out: -20.3 dB, worse than the -26 dB limit with no error at all.
- Cause: the balun and tuned primary remember a symbol for several carrier cycles.
- Fix (meas/evm.py, meas/post.py): score every cycle, the first included, against the
  codes passed through the network's linear response, fitted from six single-frame
  steps before the burst (9-tap complex FIR with an image term). A 5-tap fit left
  -30.7 dB (the response has a longer tail); 9 taps, two ahead: -56.8 dB.

## d_cosim with Icarus voided runs under sign-off

- Seen: bench scoring under `signoff sim` (tt, KLU, then Sparse 1.3 in the deck) printed
  "Error: time reversal (8.4554e-08->8.454999193e-08) in Icarus Shim VPI!" twice, and
  the run was voided (any ngspice error voids a run). The same deck run by hand gave no
  such line. With KLU alone the scoring deck also stopped at about 150 ns, time step
  too small.
- Cause: when ngspice rejects a time step and backs up by a few femtoseconds, the
  Icarus shim sees time go backwards and reports it as an error; the Verilator shim
  works in whole ticks of the model's 1 ps precision, where such a step is no step.
- Fix: the top and scoring benches' logic (the same RTL and baseband source) is now a
  Verilator model built by ngspice's vlnggen (Makefile, build/rtl/top_vl.so) with one
  input and one output vector; the scoring deck keeps Sparse 1.3.

## Ripple row missed at tt, attempt 1 of 3 (first cut)

- Seen (bench ripple, tt, schematic, integration run): sideband -29.57 dBc
  (limit -30 dBc, budget -38). From the per-cycle carrier phasors of the same run:
  phase modulation 23.2 ps peak for 30 mV (773 ps/V, -30.0 dBc alone), amplitude
  modulation 0.67 % (-49.5 dBc).
- Cause: the timing of the pulse edges follows VDDC through clkbuf (227 ps/V at tt,
  its block bench; budget 50 ps/V) and sgen's retiming flip-flop and three drivers
  (about 550 ps/V, the rest; CK to line 289 ps at tt). The plan's budget (DR-5) was
  200 ps/V for the whole path.
- Next: clkbuf and sgen reworked for lower delay sensitivity (second cuts).

## clkbuf (first and second cuts)

- Bias loop too slow at ss_cold: with a 0.53 pF coupling MIM the loop crossed unity at
  25 MHz at ss_cold, under the 27.12 MHz ripple (DR-5). Cause: the loop's pole is the
  first inverter's gm charging the coupling capacitor. Fix (first cut): 0.21 pF;
  crossover 59 MHz at ss_cold (block bench, schematic).
- CK stopped at ss_cold with VDDC at 1.60 V (inside the ripple's swing): the first
  inverter's two thresholds add up to nearly the supply, so it has almost no gain at
  1.7 GHz and node b follows A through the feedback resistor. Fix (second cut): first
  inverter twice as wide (4/8 um) and the MIM 0.40 pF to keep the loop's speed: CK
  back at 1.60 V; crossover 66.5 MHz and margin 90.8 deg at ss_cold, 293 MHz and 89.3
  deg at tt (block bench, schematic).
- Still open: CK's delay moves -190 ps/V with VDDC at tt and -510 ps/V at ss_cold
  (second cut; first cut -226 ps/V at tt), against a 50 ps/V budget. Each CMOS stage
  moves by about -1/V of its own delay. Tried in the second cut and dropped: an NMOS
  first stage with a resistor load (-213 ps/V at tt, and no full swing at ss_cold); a
  pMOS capacitor on the third stage's output meant to load it more at higher VDDC
  (more delay, the same slope); a three times wider first stage (-225 ps/V). A front
  end whose delay is set by a resistor and a supply-independent current is the next
  candidate. With 0.2 V input the buffer gives no CK at ss_cold (both cuts).

## Ripple row, attempt 2 of 3: clkbuf third cut (filtered local supply)

- Seen (second cut, block bench, schematic; stage figures from a scratch deck, not
  kept): CLKIN -> CK moved -190 ps/V at tt and -495 to -510 ps/V at ss_cold, against
  the clkbuf's part of the ripple budget (<= 150 ps/V at tt, <= 250 ps/V at ss_cold;
  whole path <= 400 and <= 550). Stage by stage at
  ss_cold (VDDC 1.62 V +/- 20 mV): -115, -142, -95 and -135 ps/V for delays of 71, 80,
  54 and 79 ps, about -1.5 to -1.8 /V of each stage's own delay.
- Cause: every CMOS stage's drive falls with VDDC, most at ss_cold where VDDC is
  closest to the thresholds; fewer stages cannot halve a 294 ps chain that must drive
  CK's 130 fF, and a rising-delay stage (about 0.6 /V, so about 430 ps more delay) or a
  current-defined front end both need a supply-independent reference the block has no
  pin for.
- Fix (third cut): the first three stages on a local supply, VDDC through about 65
  ohm (two res_high_po 5.73 x 1 um) into 204 pF of MOS capacitance (tau about 13 ns,
  |H(27.12 MHz)| about 0.4); the output stage, which carries most of the current,
  stays on VDDC with a 30 um pull-up (was 20). Bench clkbuf (signoff sim, schematic):
  183 ps/V at ss_cold, 114 ss_hot, 79 tt, 54 ff_cold at 27.12 MHz; margin 87-96 deg,
  start-up 77-106 ns at the four corners. Block bench slopes (whole core, I = Q = +32):
  173 ps/V at ss_cold and 75 ps/V at tt at 27.12 MHz.
- Tried and dropped: all four stages on the filter (twice the capacitance for the
  same figure, below); one resistor strip instead of two (twice the drop, by the
  resistor's value).
- Measurement trap: a DC step of VDDC cannot see a supply filter (the third cut still
  moves -459 ps/V at ss_cold for slow changes of VDDC). bench/clkbuf.sp and
  scripts/slopes.py now measure the delay's 27.12 MHz component under a 30 mV sine,
  over one ripple period after 60 ns of settling (64 CK periods, exact DFT), which is
  what the ripple row sees. 5 ps and 10 ps steps gave the same figure (182.6 and 182.4
  ps/V at ss_cold).
- Cost: 26,000 um2 of MOS gate (a MIM above it could add about a quarter more
  capacitance in the same area); about 20 mV lower supply for the first three stages
  (bench/blocks/clkbuf_supply.sp: CK full swing at VDDC 1.57 V at ss_cold and ss_hot; drop
  10-27 mV over the corners; supply power with the divider's clock load at most 2.01 mW,
  ff_cold at 2.00 V). The filter adds no slow edge, so no new jitter source in
  transient; noise was not simulated (.noise not run).
- Whole path at tt (slopes, current sgen): CLKIN -> line 298-344 ps/V on the rising
  edges and the IP, QP falls, but IN's fall 1082 ps/V and QN's fall 518 ps/V (sgen's
  falling edges on those two lines move 1034 and 469 ps/V, against 249 on IP and QP):
  reported to the sgen rework. At ss_cold the current sgen gives no line edges in the
  slopes bench, so there is no whole-path figure there yet.
- Ripple row, attempt 2 (bench ripple, signoff sim, schematic, third-cut clkbuf with
  the first-cut sgen): -33.08 dBc at tt (first circuit -29.57 and -30.10), -40.98 dBc
  at ff_cold (first circuit -38.7). Not run at ss_hot and ss_cold, where the first-cut
  sgen loads no word (no output either way); the row waits there for sgen's second cut.
- Scratch variants behind the choice (clkbuf with div4 and 100 fF, ripple transient
  at ss_cold, decks not kept): all four stages on 408 pF, 208 ps/V; three on 204 pF,
  209 ps/V; three on 940 pF, 132 ps/V (the unfiltered output stage's share); three on
  204 pF with the 30 um pull-up, 190 ps/V (the kept bench: 183). Second cut stage by
  stage: the first bullet.

## clkbuf fourth cut: CK over VDDC as its fall began; no CK from 0.2 V at ss_cold (tried in a run folder; not integrated in this landing)

Not in the product yet: it came after this landing's sign-off run had started, its CK
still stands 0.05 mV over 1.98 V at ff_cold, and it moves the ripple row's slowest corner
the wrong way (227 against 183 ps/V at ss_cold, where the row already misses). The
circuit, for the next cut: stage 3 split into gp (4/4 um, drives the 30 um pull-up only)
and gn (4/2 um, drives the 10 um pull-down only), and a compensating pMOS of 4 x 0.4 um
with source and drain on CK and gate on c.


- Seen (third cut): CK rose about 62 mV over VDDC as its fall began, to 2.0425 V at
  ff_cold (VDDC 1.98 V; bench/blocks/clkbuf_supply.sp on the third-cut netlist: 62.4-62.7
  mV over at 1.96-2.00 V), so div4's and sgen's clocked gates saw more than the 1.98 V
  a 1.8 V device may see.
- Cause: the output stage's pull-up (30 um) coupling through its own gate-drain
  capacitance. One node d drove both output gates; as d rose from 0 V the pMOS was
  still in triode with CK at VDDC (about 13 fF gate-drain at ff_cold, op point of a
  scratch deck), while the 10 um nMOS conducted only above its threshold. The channel
  charge the rising gate pushed out went into CK faster than the pMOS could return it.
  Ramping the two gates apart on the bare output stage (scratch, 150 fF load, ff_cold):
  pull-up gate 0 -> 0.6 V gave +36 mV on CK, pull-down gate 0 -> 0.6 V gave +4 mV. The
  load (div4, 100 fF) is not the source: the bump follows d's rise, not div4's nodes.
- Fix (fourth cut): the third stage split into two inverters. gn (4/2 um) drives only
  the pull-down's gate, about 5 fF, so it rises fast and turns the pull-down on while
  gp (4/4 um, low trip, 36 fF) is still near 0 V; a compensating pMOS (4 x 0.4 um,
  source and drain on CK, gate on c) forms its channel as c falls, just before, and
  takes the remaining charge from CK; it is off whenever CK is low or c high, so CK's
  rising edge sees only its overlap and junctions. bench/blocks/clkbuf_supply.sp: CK's
  maximum 1.98005 V on 1.98 V at ff_cold (the level it settles to while high; 4 x 0.45
  and 4 x 0.5 gave the same 1.980048 V in scratch runs, so it is not the fall's bump),
  0.05 mV over at 1.96 and 2.00 V; minimum -0.021 V (third cut -0.026 V, same bench);
  at the ss corners -0.031 V (third-cut header: -0.05 V).
- Cost: supply power 2.18 mW at ff_cold 1.98 V (third cut 1.94, same bench), 1.54
  mW at tt; ripple row at ss_cold 227 ps/V (bench clkbuf, signoff sim; third cut 183),
  tt 80 ps/V (79). The split alone was faster (scratch bench clkbuf copy at ss_cold:
  281.5 ps, 175 ps/V) but left CK 27 mV over at ff_cold; the compensating pMOS adds
  the rest: it loads c's fall, and at ss_cold, where each stage has gain near 1 at 1.7
  GHz, that moves the rising edge too.
- Tried and dropped (scratch, ff_cold unless stated): compensating pMOS alone on the
  single d node, 8 x 0.15 um: 37 mV; 8 x 0.6 um: 0 mV but ss_cold delay +75 ps and 387
  ps/V; the same 8 x 0.4 with the split: 296 ps/V at ss_cold. Its gate on a delayed node
  (through 1-2 um of res_high_po, or an inverter of d or gn): worse, 23-60 mV, since it
  must take its charge before the gate moves. A weaker gp pull-up (1-2 um) or a NOR that
  waits for gn before gp rises: 10-16 mV left (the pull-down's own overlap) at 2.8-5.2
  mW of crossover current.
- Open, 0.2 V input at ss_cold (no CK in any cut). Cause: at ss, -40 C and vf 1.62 V the
  two thresholds of an inverter add up to nearly its supply, so at its trip point both
  devices are barely on: bench/blocks/clkbuf_gain.sp gives the first stage a
  small-signal gain of 0.49 at 1.7 GHz at ss_cold against 5.2 at tt (second stage
  0.31 against 2.1). The chain then works only by large-signal (class-AB) action: with 0.2 V (A +/- 0.196 V) node b
  swings +/- 0.27 V and c +/- 0.20 V about 0.74 V, gp never passes 0.17 V and CK stays at
  VDDC (scratch). CK swings fully from 0.25 V (scratch), so the margin misses by under
  2 dB. Shifting the second stage's trip (nMOS 2 -> 2.15-3 um) only moves which rail CK
  sticks to: the DC offset of the unbiased stages is amplified by their DC gain.
  What mends it: a first stage with twice the width (8/16 um) gave full-swing CK from
  0.2 V at ss_cold (scratch: b +/- 0.46 V, delay 423 ps at 0.2 V); with 0.4 V it is
  faster (scratch: 265 against 293 ps at ss_cold) but draws 2.44 mW at ff_cold against the 2.5 mW budget
  (2.18 now), doubles the load on A and b, and moves the loop's crossover up with gm1.
  Its ripple figure, loop margin and start-up were not measured (a bench clkbuf copy
  at ss_cold ran 30 CPU minutes, against about 4.5 for the kept design, and was
  stopped): not integrated; it is the candidate for the 0.2 V margin, to be run on
  every row.

## clkbuf fourth cut (run folder clkbuf4): the output stage on a filtered supply under VDDC

- Seen (third cut): CK 62 mV over VDDC as its fall began, 2.0425 V at ff_cold (row
  thin_oxide, 1.98 V); the ripple row at ss_cold -29.29 dBc (limit -30) with clkbuf's
  share at 183 ps/V; no CK from a 0.2 V input at ss_cold. The clkbuf2 trial (third stage
  split, compensating pMOS) brought CK to 1.98005 V but raised the share to 227.
- Causes: after the third cut's filter, the unfiltered output stage carried about 130
  ps/V at ss_cold (stages 1-3 on 940 pF gave 132); CK's bump rides on the pull-up's
  source, so a supply under VDDC under that source lowers it by its own drop.
- Fix (ip/vetiq_clkbuf.spice): (1) the output stage on its own supply vo, VDDC through
  one res_high_po 5.73 x 1 um (about 130 ohm) into 13 more MOS capacitors (204 pF): the
  drop is the output stage's current times R, largest at ff_cold (about 60 mV), and
  the stage's ripple is filtered (|H(27.12 MHz)| about 0.22); (2) clkbuf2's split third
  stage (gp 4/4, gn 4/2 um) and compensating pMOS (4 x 0.4 um, on CK, gate on c);
  (3) vf on one strip 5.73 x 1.5 um (about 160 ohm, was 65); (4) first stage 8/16 um
  (was 4/8) and second 4/8 um (was 2/4).
- Trials (scratch copies of bench/clkbuf.sp's ripple transient, window from 60 ns / from
  230 ns, and of bench/blocks/clkbuf_supply.sp's transient, 110 ns; decks not kept).
  ff_cold: CK's maximum after settling; ss_cold: ripple share.
  third cut: 2.0425 V; 182.2 ps/V.
  output stage on vo alone: 1.9947 V (vo 50 mV under); 162.8 / 168.2 ps/V.
  + split: 1.9494 V; 158.4 / 163.7 ps/V. + compensating pMOS: 1.9197 V; 200.2 ps/V.
  split, vf on one 1 um strip: 101.0 / 108.7 ps/V; no CK from 0.2 V at ss_cold.
  + first stage 8/16 um ("v5"): 1.9491 V, 2.16 mW; 88.4 / 94.4 ps/V, 45.7 at tt; CK
  from 0.2 V at ss_cold (-0.015 to 1.584 V). Run on the rows (signoff sim, schematic):
  bench clkbuf ss_cold 95.3 ps/V, 88.2 deg, 125.6 ns, 0.2 V swing 1.573 V; ff_cold
  32.0 ps/V, 96.9 deg, 118.7 ns; ripple row at ss_cold -32.02 dBc (met); pout at
  ff_cold: CK 1.947 V after 60 ns, but 1.9997 V in the first 2 ns and 2.0068 V across
  the pull-down (gate gn to CK) at 0.9 ns: vo starts at VDDC (no output current at the
  operating point) and needs about 100 ns to drop, and until then CK's 27 mV bump sits
  on 1.98 V; gn and gp, on vf, rang 60 mV over vf as they began to fall (1.985 and
  1.978 V). Not kept.
  + compensating pMOS: CK 1.9811 V at clock start (t = 39 ps, where vo is still 1.98
  V), gates 1.982 V; 106.6 ps/V; 0.2 V at ss_cold: CK swings only to 1.35 V (c carries
  the pMOS's 13 fF). + vf 160 ohm: gates 1.970 V, 96.8 ps/V, 0.2 V: CK to 1.18 V only.
  + pull-down 14 um instead: gn 1.972 V, CK 1.984 V at clock start. + second stage
  4/8 um (kept): 0.2 V at ss_cold full swing again (-0.015 to 1.565 V); ff_cold CK
  1.919 V settled, 1.977 V at clock start, gp 1.968 V, gn 1.979 V, min -0.027 V,
  2.24 mW; 82.2 ps/V at ss_cold. Kept ("v13").
- Kept design on the rows (signoff sim, schematic): bench clkbuf at ss_cold 84.9 ps/V
  (third cut 183), 263.7 ps, margin 86.5 deg at 100 MHz, start-up 127.3 ns; ripple row
  at ss_cold -32.33 dBc (met; was -29.29 with the third cut, -32.02 with "v5"); pout at
  ff_cold: clkbuf's output devices at most 1.9726 V (gate gn to VSS), CK 1.9167 V at
  most and -0.0299 V at least over the whole run (-0.0266 V after 60 ns); the row
  thin_oxide still misses at 2.0574 V, on sgen's IP driver (not this block).
  bench clkbuf at ff_cold: 29.1 ps/V, 103.0 ps, 92.9 deg at 391 MHz, start-up 122.1
  ns, 0.2 V swing 1.95 V; at ss_hot: 57.1 ps/V, 226.2 ps, 82.2 deg at 273 MHz.
  tt: only the scratch copy of the ripple transient, 40.2 ps/V, 156.5 ps (bench clkbuf
  at tt not run on this cut for lack of time).
  bench/blocks/clkbuf_supply.sp: ff_cold (1.96-2.00 V) CK at most 1.919 V on 1.98 V
  (60.8 mV under VDDC), at least -0.027 V (third cut -0.026 V), 2.24 mW at 1.98 V
  (third cut 1.94; budget 2.5), drops vf 77 mV and vo 61 mV, CK high 54.2 % of the
  period; ss_cold_159 (1.57-1.61 V) CK -0.039 V to 1.53-1.57 V, 40 mV under VDDC (full
  swing), 261-279 ps, high 56.1 %, 1.07-1.15 mW, drops vf 53-56 and vo 55-57 mV.
  ss_hot_159: CK -0.031 V to 1.52-1.56 V (full swing), 222-234 ps, high 55.8 %,
  1.19-1.26 mW, drops vf 63-66 and vo 61-63 mV.
  The drop lengthens CK's high time a little at the slow corner (56 % against 54 % at
  ff_cold); only CK's rising edges are used.
- Not mended: the 0.2 V input at ss_cold. The scratch transient (2 ps step, 104-110
  ns) gave full swing (-0.015 to 1.565 V), but bench clkbuf (5 ps step, 100-110 ns)
  gives CK from -0.015 to 1.251 V (swing 1.27 V): CK runs, but not to VDDC in every
  period; the chain's gain at 1.7 GHz at ss_cold is still near its edge there.
- Not run on this cut: bench clkbuf at tt (stability and start-up rows there) and the
  start-up and 0.2 V parts at ss_hot (stopped at the deadline), make
  cross, scripts/slopes.py, bench/blocks/clkbuf_gain.sp, clkbuf_supply at tt, ss_hot
  and ss_cold (nominal), the whole-circuit benches other than pout at ff_cold and ripple
  at ss_cold; mismatch, noise, layout.
- Every CMOS stage's output rings about 60 mV over its own supply at ff_cold as its
  input begins to rise (its devices' gate-drain capacitance). It is why CK rose over
  VDDC, and it applies to every node of the buffer: the gates gp and gn are held under
  1.98 V only by vf's drop (about 75 mV at ff_cold). The third cut's output gate d, on
  a vf 26 mV under VDDC, will have rung to about 2.01 V; pout did not show it because
  sgen's drivers (2.058 V) lead the row.
- Measurement trap: the benches start from an operating point, and vf and vo settle
  with tau 26-33 ns. The ripple window of bench/clkbuf.sp started at 60 ns: the figure
  read 6-8 ps/V low (101.0 against 108.7). The window now starts at 230 ns (400 CK
  periods); the 0.2 V swing is read over 100-110 ns (was 10-20) and
  bench/blocks/clkbuf_supply.sp reads the last 6 ns of 110 (was 14). The whole-circuit
  ripple bench (window 27-101 ns) was not changed: its figure includes what is left of
  the settling. (Integration: the whole-circuit
  ripple bench's window now ends at 201 ns; "Ripple row, attempt 3 of 3" below.)
- Renamed nodes: the output stage's gate d is now gp and gn, and its pMOS sits on vo;
  bench/pout.sp saves those and meas/post.py's thin_oxide devices use them.

## div4

- No failure met in the first cut (tt; ss_hot at 2.6 GHz; ff_cold divides). Its
  phases order within 4-5 CK periods of EN at tt; an EN edge that follows a CK edge
  too closely misses it (about 170 ps from EN to the flip-flops), which costs one CK
  period at most.

## sgen (first cut, and a first try at a second cut that was not kept)

- Keepers of L = 0.5 um lost the ratio fight and a clock-gate latch stuck at 0.57 V:
  replaced by clocked feedback.
- A bit-clock delay chain of L = 0.5 um inverters made the data lines change about
  80 ps inside the first pulse of a new word: replaced by four L = 0.15 um inverters.
- Line rise time 64.5 ps with a 56 um driver pMOS: 72 um gives 53 ps at tt.
- Releasing the clear near a CK edge on EN's restart gave a 549 ps pulse: the preset
  now comes from EN directly and D is gated until the synchronised enable.
- Open: at ss_cold the first cut fails (block bench, schematic): the decode path
  (about 0.3 ns) plus the divider's clock-to-phase delay leave the end of each window
  76 ps before the sampling edge, inside the retiming flip-flop's setup; every line
  stays high for two CK periods and no word loads. The load strobes miss the same way.
- Second cut (block bench, schematic; not in the product yet, as it still fails at
  ss_cold): P180 and P270 registered on CK one period late so the divider's delay
  leaves the setup path; one AOI33 decode gate a line; the sign loaded one CK edge
  before the bits (two CK periods for the sign path, glitch-free); load strobes from
  one NAND4 each. At tt it met width, edges and skew, but its data lines changed
  380-470 ps after the first pulse of a new word had begun (the word path was about
  680 ps behind CK's falling edge); moved to the rising edge, the word loads work at
  ss_cold, but the lines still fail there: the decode output settles 467-486 ps after
  the CK edge, less than the flip-flop's setup leaves. Next: a retiming flip-flop with
  less setup, registers with both polarities, a wider AOI33.
- The line path (flip-flop and three drivers) moves 609 ps/V (rising) and 457 ps/V
  (falling) with VDDC at ss_cold (about 1.4 /V of its 438 ps delay), against the
  plan's 150 ps/V; the ripple row needs a different way to time the edges, not a
  faster chain alone.

## sgen, second cut (block bench `make sgen-margins`, schematic)

- Decode after the divider missed the retiming setup at ss_cold (trial with one NOR2 a
  quarter from the four phases): P0 and P90 leave div4 three inverters after the TSPC
  output and fall after its slow QB rise, 373 ps after CK at ss_cold; with the NOR2's
  rise the quarters settled 488 ps after CK and two of the four flip-flops never
  toggled. A NAND2 decode (phases rising) still settled at 405 ps. Fix: no decode
  before the line flip-flops. A small seed flip-flop samples P270 itself (settled
  about 0.3 ns before the edge at ss_cold: the divider's fast paths), a second one
  delays it a CK period, one NOR2 makes a one-slot token, and the token runs through
  the four line flip-flops on CK. No div4 or vetiq_core change.
- A shorter div4 output chain (P0 = one inverter of QB1) was tried and dropped: it
  moves the late edge to P180/P270 (two inverters after the slow QB rise) and changes
  another block.
- Clocked-inverter master: setup about 220 ps at ss_cold (bench sgen_ff_setup),
  because M rose through two pMOS in series and was still at 1.3 V when CK rose, so
  the slave's pull-down of S was slow. A transmission-gate master driven by a strong
  gate fixes it; the line flip-flop's D now always comes from a strong gate (an R
  inverter or the seed NOR2). With the first seed NOR2 (0.84/2.52 um) F1's output
  came 35 ps late at ss_cold: 28 ps of skew and 27.3 % pulses (fixed: seed NOR2 sized
  like the R inverters).
- A frame flip-flop kept a state from the transient's operating point through EN = 0
  (its slave is open while the divider holds P270 high), so W rose 0.4 ns after EN and
  the words loaded before the divider was in order: pulses of 704 to 1,789 ps at
  ss_cold. Fix: EN = 0 sets C1 through its master (a NOR2 in place of the inverter).
- The sign select (latch, then an AND2 into two AOI22 inputs) settled 124 ps inside
  the next R pulse at ss_cold. Fix: the sign and "loaded" latches open from the fall
  of the flip-flop's slave node S, one pass gate after CK, instead of from R.
- A filter on the whole line path (20 ohm, 500 pF) dropped VDDF by 50 mV with the
  drivers' 1.7 mA: line rise 79 ps at tt (limit 60). 100 ohm and 250 pF on the
  flip-flops and AOI22s alone dropped 75 mV and broke the pulses at ss_cold. Kept: 20
  ohm and 500 pF on the flip-flops and AOI22s (about 30 mV at tt), drivers on VDDC.
- Pulse width drifts with temperature: the line's fall path (slave pass gate's pMOS
  on CKB, AOI22's pMOS pair) is pMOS-heavy, its rise path nMOS-heavy, so the pulse
  is narrow at ss_hot and wide at ss_cold. Sizes now split the pMOS and nMOS delay
  evenly between the two paths; the spread that is left is in the figures below. The
  array's clock load also depends on the code (a conducting cell's clock switch
  drain swings), which moves a line's delay by up to about 60 ps at ss_hot between
  code +5 and +63.
- The AOI22 made a line's delay depend on the sign: its pull-up is (A1 | B1) in
  series with (A2 | B2), so for one sign the always-on select pMOS tied the output
  to the gate's inner node and its 184 um of pMOS drains; that line rose 40 to 47 ps
  later (366 against 320 ps at tt, 530 against 457 ps at ss_hot), which alone put the
  pulses at 22.4 % at ss_hot. Fix: the pull-up as two series pairs, each with its R
  device next to the output (!B1.!A2 + !B2.!A1); the output floats only while both
  selects are high, for tens of ps in an idle quarter.
- Enlarging the seed flip-flops' output inverter without their slave pass gate left
  RS falling 0.6 ns after CK at ss_hot, past the next edge. Fix: the slave pass gate
  and master inverter sized with the output (1.26/2.52 um).
- Kit bins: nfet_01v8 with a total width of 5 to 7 um (W=6 or 7, nf=2) stops the run
  at ff_cold ("Pclm is not positive", bin 16); a MOS capacitor of W=14,880 um in one
  instance has no bin (binning is by total width). Fixes: other widths; the capacitor
  as m=1984 devices of 6 x 5 um.
- Open after the second cut (block bench, schematic): pulses 26.2-27.8 % at ss_cold and
  26.5-28.2 % at ss_cold_159 (the fall path's pMOS pairs slow down at cold: CK ->
  line fall 508 ps against rise 464 ps; ss_hot is 23.65-24.52 %); lines at 2.027 V at
  ff_cold (R-8 not met: the driver's input, pulled up through two pMOS in series, rises
  slowly and kicks the line through the driver's gate-drain capacitance); CK -> line
  moves -643 (rise) and -841 (fall) ps/V with VDDC at ss_cold (DC), -302 and -284 at
  tt; at 27.12 MHz 461 and 448 ps/V at ss_cold (budget 300), 227 and 156 at tt. Next: a larger pMOS share in the sign gate with the rise path slowed to match
  (narrows the hot-cold spread), the driver split so that its nMOS gate rises before
  its pMOS gate (no kick with the pMOS still on), and more filter capacitance.
- ngspice: `tran` in a .control block takes no {parameter}; a `--set` of
  blockbench.py is overridden by a later `.param` of the same name in the deck, so the
  deck sets no default for dv and rip.

## Drawn array, first cut (layout/vetiq_array.py)

- Seen: Magic LU.2, "N-diff distance to P-tap must be < 15 um", 586 markers. Cause: one
  substrate tap row a row, on the spine side; the cascodes' far edge was 17.9 um away.
  Fix: a second tap row on the drain side.
- Seen: met3.2 and m3.2 spacing errors. Cause: 0.4 um via2 landing pads on 0.36 um data
  tracks at 0.3 um spacing left 0.28 um. Fix: a via2 metal-3 pad of 0.36 um.
- Seen: LVS, two MIM top-plate nets unmatched. Cause: the metal-4 arm from the VCAS join
  stopped 0.5 um short of the top-plate sheet. Fix: the arm overlaps the sheet.
- Seen: `signoff extract` refuses to run while the configuration's `extracted` netlist
  is missing or stale, so the merged netlist could not be rebuilt after a layout
  change. Fix: `extracted = "$merged"` in [vars]; make runs `signoff extract -D merged=`
  and then merges the fingers.
- Seen (whole-circuit pout at tt, extracted array, data tracks side by side): thin_oxide
  1.966 V against 1.848 V on the schematic: data line IL0 was pushed to 2.07 V by the Q
  lines beside it (16 to 18 fF each) when the Q word loaded. Fix: every data track
  between two VSS shields, tied at both row ends; coupling between data lines at most
  0.63 fF; the VCAS MIMs moved to a block past the right end to free metal 3. After the
  fix: thin_oxide 1.843 V, IL0 at most 1.811 V (pout, tt, extracted, first-cut sgen).
- Caught in planning: with row B as row A turned by 180 deg, clock drops of the two rows
  would lie at the same x across the spine and short. Fix: row B mirrored, and each
  clock gate bar given a pad at both ends (row A uses the outer pad, row B the inner).
- Run cost (R-5): Magic's per-finger netlist (1,112 transistors) took 226 s of CPU for
  array_leak at tt. Fix: scripts/merge_fingers.py merges each device's parallel fingers
  (168 transistors, every capacitor kept; signoff checks that it matches the schematic
  and keeps Magic's capacitance): 39 s, -78.75 against -79.39 dBc.
- Seen: the array_leak post failed because its window ended about 1 fs past the last
  time point (the run stopped at a rounded 75.7628 ns). Fix: run to 76 ns.
- Seen: pout with the extracted array stopped with "no such vector
  xcore.xarray.xi.xl0.xp.s": the extracted netlist is flat (xi_xl0_xp_s), and signoff
  does not rename probes of a cell inside xcore. Fix: bench/pout.sp probes the flat
  names now that signoff/vetiq.toml takes the array's extraction.
- Not yet checked: the trim code T = 1000 was chosen on the schematic; the drawn drains
  carry about 508 fF of wiring each against the schematic's 150 fF estimate. pout at tt
  moved from +7.457 to +7.433 dBm with the extraction (same deck, first-cut sgen), so
  the code is kept; a trim search on the drawn array comes with the model's sweeps.

## sgen, third cut: trials (block bench, schematic; not integrated)

Trials on the second cut against its three open items, each run through
bench/blocks/sgen_timing.sp and bench/blocks/sgen_ff_setup.sp with the functions of
scripts/sgen_margins.py at the corners named (not the whole `make sgen-margins`: one
main run took about 6 min of CPU on the shared machine). None passes every corner, so
none is on the `sgen3` branch; the last one is on `sgen3-trial` for the next cut.

- Pulse width (cause). The line's fall path (CK inverter, the slave gate's pMOS,
  the R inverter's nMOS, the sign gate's pMOS pair, the driver's nMOS) slows at cold
  and low VDDC, the rise path (slave nMOS, R pMOS, nMOS pair, driver pMOS) at hot: the
  mid width moved 2.91 % of the carrier between ss_hot and ss_cold in the second cut,
  and the code moves it by about 0.9 % more within a corner (the array's clock load).
  The window is 3 %, so a shift alone cannot pass: the hot-cold spread must shrink.
- Trial 1: sign gate pMOS 46 -> 64 um a device, driver nMOS 48 -> 36 um. ss_cold
  24.08-24.99 %, ss_hot 21.76-22.65 % (spread 2.33 %; everything narrower). CK -> line
  rise/fall 489.9/484.3 ps (ss_cold), 524.5/463.1 ps (ss_hot).
- Trial 2: driver nMOS 24 um (a single device on a large load: its delay grows more
  at hot, so it widens hot pulses more than cold ones). ss_hot 23.09-23.98 % (FAILS
  23.5), fall edge 85.7 ps; ff_cold 25.12-25.28 %, line 2.031 V, driver device 2.053 V.
- Overshoot (cause, two of them). (a) The line: the driver's input rises while its
  pMOS still holds the line, and the gate-drain charge of both devices (156 um) lifts
  the line 43 to 75 mV over VDDC (ss_cold) before the nMOS pulls it down. (b) The
  driver's input itself: the inactive R input of the sign gate (for IP with SI = 0,
  R3) rises while the gate's output is high and held only through a pMOS pair; its
  devices' gate-drain charge lifts the output 85 mV over VDDF at ff_cold (2.056 V at
  the driver's gate: the 2.053 to 2.060 V "across a driver device"). (c) The data
  lines (2.034 to 2.036 V at ff_cold): the largest comes as the data driver's own input
  rises (same mechanism as (a)), about 30 mV more when the axis's pulse falls and the
  on cells' switch nodes rise under the data switch's channel.
- Trial 3: split driver gates (the sign gate's pull-up network drives the driver's
  nMOS gate, its pull-down network the pMOS gate, a 145 ohm poly link between them, so
  the nMOS gate rises first and the pMOS gate falls first), and the filter capacitor
  doubled to 1 nF. ss_cold 25.06-25.97 %, line 1.663 V (second cut 1.695); ss_hot
  23.14-24.04 % (FAILS), edges 76.7/88.2 ps; ff_cold 25.09-25.28 %, line 2.007 V
  (2.027), driver gate 2.056 V (cause (b), untouched), data lines 2.036 V, power 7.61
  mW, hold margin 60.9 ps (second cut 66). The nMOS gate led the pMOS gate by only
  about 25 ps, so most of the kick stayed. Ripple at ss_cold, 27.12 MHz: 394 (rise) /
  237 (fall) ps/V (second cut 461/448): the fall now meets 300; the rise does not,
  because the driver's pMOS (the rise) is on VDDC, unfiltered.
- Trial 5 (on `sgen3-trial`): trial 3 with a 386 ohm link and the sign gate's pairs
  turned round (select device next to the output, R device at the rail), so that an
  inactive R input's gate-drain charge lands on an inner node cut off by its off
  select device (cause (b)), and the active R device has no body effect (less cold
  slowing). ff_cold: line 1.993 V (still over 1.98), driver gates up to 2.012 V and
  down to -0.039 V while running (2.033 V across the nMOS gate and VDDC after EN
  falls), data lines 2.037 V, width 25.65-25.87 %, power 9.25 mW (the link's crowbar
  current; 7.61 with 145 ohm). tt: width 25.30-25.66 %, edges 65.6/66.4 ps (FAIL 60:
  the drivers' devices fight for the link's delay), power 7.02 mW (second cut 6.49),
  setup and hold margins 288/98 ps. ss_hot: width 24.60-25.97 %, edges 86.4/87.3
  ps, line 1.634 V. ss_cold: width 26.10-27.75 % (FAILS again), CK -> line 467.5/504.3
  ps, edges 75.6/75.4 ps, data lines >= 156.7 ps before the next pulse (second cut
  175). The longer link delays the line's fall more than its rise at cold and spreads
  the widths within a corner (1.4 to 1.65 %). Trial 3's 145 ohm link is the better
  width trade; trial 5 the better overshoot one. Not run on trial 5: ss_cold_159,
  ss_hot_159, the slope runs, the crossings.
- Next: (b) needs the pairs turned round or a firmer hold of the output; (a) needs the
  nMOS gate to lead by more than the line's fall (a larger link, whose crowbar current
  costs power); (c) needs a firmer data-line hold; the rise ripple needs the drivers'
  pMOS on a filtered supply, whose drop costs the tt edge (57.9 ps of 60); the width
  needs about 0.5 % less hot-cold spread than trial 3.
- Lost run: killing a Python queue runner also ended the ngspice runs it had started
  (through their pipes); a block-bench queue is started with setsid and left to finish.

## sgen, third cut (block bench `make sgen-margins`, schematic)

Third and last recorded attempt at sgen's share of the ripple row, with the stress row
(R-8) and the pulse width. Trials t1 to t4 ran bench/blocks/sgen_timing.sp and
sgen_ff_setup.sp through scripts/sgen_margins.py at the corners named, and the
27.12 MHz slope through the same script's ripple deck (ss_cold); t5 is the cut, with
the whole `make sgen-margins` below.

- Local supply of the line drivers (t1). The four line drivers and the 28 data-line
  drivers on VDDL, VDDC through 15 ohm and 1 nF; sign gates' pairs turned round in
  both networks (trial 5 of the trials above, no link); VDDF 1 nF. ff_cold: lines
  2.025 V, data lines 2.021 V, driver gates 2.012 V; ss_cold width 27.52-29.35 %;
  27.12 MHz at ss_cold 340 (rise) / 280 (fall) ps/V (second cut 461/448).
  Cause of the stress left: the drivers draw no current until each axis's first load
  (about 10 ns after EN), so VDDL sits at VDDC (1.98 V) while the first pulses' kicks
  land, and then settles with the filter's time constant; the drop was 20 mV only.
- Fix (t2): VDDL 30 ohm and 670 pF (a 20 ns pole), the sign gates on VDDL too (their
  output is the driver's gate), and a bleed an axis (1.44 kohm of poly and an nMOS) that
  draws about the axis's running current while the axis is not loaded (EN = 0 and until
  its first load), so VDDL sits about 75 mV under VDDC at ff_cold from the start
  (1.904 to 1.912 V over the whole bench). Driver pMOS 108 -> 132 um for the tt rise
  edge. ff_cold: lines 1.958 V, data lines 1.972 V, driver gates 1.976 V; ripple at
  ss_cold 334/298 ps/V.
- Driver gate at the sign change (t2, 1.976 V): with the pMOS pairs turned round the
  select device sits next to the output; both selects are high for about 100 ps in the
  exchange (the sign latch's X changes before its Y), the output floats and the rising
  select's gate-drain charge lifts it 68 mV. And the select nets themselves (AND2 on
  VDDC) reached 2.10 V (second cut 2.02 V): the output's full swing couples into them
  through the 46 um select devices. Fix (t3): the AND2s on VDDL, output 8/12 um (was
  4/8).
- Pulse width at the sign change (t3): the first pulse after an exchange was 1.4 % of
  the carrier wider at ss_cold (27.12 % against 25.4-25.8 %): with the nMOS pairs
  turned round, the select device sits next to the output and the inner node between
  it and the R device, left low while the pair was inactive, charges from the output
  when the select turns on; the output then starts lower and falls 33 ps early.
  Fix (t4): nMOS pairs back with the R device next to the output (select at the rail);
  only the pMOS pairs stay turned round (cause (b): the inactive R's pMOS is the large
  one). The second cut's +0.8 % on that pulse remains (it comes half a carrier after the
  line's previous pulse); not understood yet.
- The flip-flops' share of the ripple (t3, decomposed on the ss_cold ripple run): VDDF
  and VDDL carried 5 mV of the 20 mV tone, yet the R edges moved 176/162 ps/V: CK
  swings to VDDC and drove the slave gate's nMOS and the slave keeper's pMOS directly,
  so the slave's pass strength followed the unfiltered VDDC. The same CK edge lifted
  the slave node S (floating between keeper off and pass gate on) to 2.17 V at ff_cold
  (second cut alike). Fix (t4): a local CKBB = !CKB on VDDF drives those two gates
  (8 transistors). Ripple at ss_cold 266 (rise) / 272 (fall) ps/V (budget 300).
- Width at hot (t4): the slave nMOS one inverter later and the driver pMOS on VDDL
  delay the line's rise most at ss_hot: tt 23.40-23.58 %, ss_hot 21.67-22.63 %, ss_cold
  24.64-25.70 %; CK -> line rise about 592 ps at ss_hot (more than a CK period), fall
  522 ps. tt rise edge 60.02 ps (limit 60). t5: driver pMOS 140 um (rise edge), driver
  nMOS 36 um (its delay grows most at hot: wider hot pulses; trial 2 above).
- Cut (t5, `make sgen-margins`, all corners, schematic; the header holds every
  figure). Meets: ripple share at 27.12 MHz 122/110 ps/V at tt and 263/272 at ss_cold
  (budgets 250 and 300; second cut 227/156 and 461/448); lines <= 1.969 V and data
  lines <= 1.968 V at ff_cold (second cut 2.027 and 2.034 V); edges 57.6/48.4 ps tt,
  <= 79.6 ps at ss; skew 2.7 ps at ss_cold; setup, hold, strobes, data lines and
  selects positive at every corner and at VDDC 1.59 V; 6.46 mW at tt; 660
  transistors; CK input about 48 um of gate. Fails: pulse width at ss_hot 22.55-23.50
  %, ss_hot_159 22.42-23.55 %, ss_cold_159 25.47-26.58 % (tt 24.05-24.21, ss_cold
  25.38-26.41, ff_cold 25.04-25.11); across a driver device 1.988 V at ff_cold (the
  driver's gate at a sign change, 80 mV over VDDL: both selects high for about 100 ps
  while the sign latch's X leads its Y, the output floats, the rising select's
  gate-drain charge lifts it; the stronger AND2s of t3 made it worse than t2's 1.976
  V). Thin margins: selects 17 ps at ss_cold_159 (the AND2s on VDDL), setup 64 ps at
  ss_cold_159; power 8.28 mW at ff_cold (the 8 mW budget is at tt).
- Crossing tt_vddc_hi (VDDC 1.98 V under VDD 1.62 V, tt; scripts/sgen_margins.py
  --corners tt_vddc_hi): line 1.968 V, data lines 1.963 V, across a driver device
  1.968 V (second cut 2.026, 2.047 and 2.153 V); width 24.01-24.10 %; inner nodes as at
  ff_cold (slave node 2.17 V). The other four crossings were not run on this cut.
- Whole circuit (signoff sim signoff/vetiq.toml ripple --corner ss_cold --samples 0,
  extracted array, clkbuf third cut): ripple -33.96 dBc at ss_cold (limit -30; attempt
  2 read -29.29 dBc with the second-cut sgen). The other corners were not run.
- Whole circuit, pout at ff_cold (same command, bench pout): thin_oxide 2.040 V, worst
  at clkbuf's output stage (CK to VSS); sgen's line drivers at most 1.962 V (QN to
  VSS), data lines IM0/IL0/QM0/QL0 at most 1.925 V, VDDL 1.891-1.912 V (second cut:
  2.058 V across a driver device); pout 7.55 dBm, supply 56.85 mW. The bench holds
  I = Q = +63, so the sign-change kick on the driver's gate does not occur in it.
- Trial t6 (not kept) against the driver's gate at a sign change: each select gate's
  output inverter replaced by a NOR2 of its NAND and the other select (a select rises
  only after the other has fallen: both low in the exchange, the output held high by
  both pull-up pairs). ss_cold_159: select margin -431 ps, two glitches, widths
  22.03-25.95 %: the rising select waits for the other's fall and lands inside the next
  R pulse. A break-before-make exchange needs the falling select earlier (the sign
  latch's X and Y out of step the other way), not the rising one later.
- Cost: 0.139 mm2 more gate for the capacitors (VDDF 500 pF -> 1 nF, VDDL 670 pF new;
  0.198 mm2 in all), 11 transistors (VDDL capacitor, two bleed switches, the CKBB
  inverters), and while an axis is not loaded (EN = 0) its bleed draws about 1.1 mA at
  tt (1.44 kohm at about 1.72 V; estimate from the values, not measured alone).
- Found, not fixed (R-8, inner nodes; block bench at ff_cold, the nodes it saves):
  the line flip-flops' slave node S reaches 2.18 V: as CKB rises at CK's fall, the
  slave pass gate's 8.4 um pMOS lifts a high S through its gate-drain charge before
  the 0.42 um keeper holds it (the second cut's S, keeper on CK, read 2.17 V); the seed
  NOR2's output 2.15 V, RS 2.03, R 2.02, the strobes 2.01, and CK 2.05 V from clkbuf.
  The stress row's bench (bench/pout.sp) probes none of them. Next: a keeper that holds
  S through the clock edge (or a smaller pass pMOS), the same look at the seed gate.
- Measurement: scripts/sgen_margins.py took a line edge's delay from the last CK edge
  before it; at ss_hot and at VDDC 1.59 V the third cut's delay exceeds a CK period, so
  it read 33 ps for 584 ps, a 73 ps "skew" and a 16,714 ps/V fall slope at ss_cold.
  Fix: the delay is taken from the last CK edge at least 150 ps before the line edge
  (ck_delay); `--reuse` reprints the figures from the runs already made (the figures
  above are that reprint of the same runs). bench/pout.sp and meas/post.py measure the
  drivers' pMOS against VDDL, their source now.
- Pulse width, next: the hot-cold spread is the limit, not the centre: ss_hot to
  ss_cold spans 22.55 to 26.41 % (3.9 %) where the window is 3 %. The drop on VDDL
  slows the rise most at hot (CK -> line rise 584 ps at ss_hot against 556 at
  ss_cold). A smaller VDDL drop costs the stress margin it buys; a rise path with
  less pMOS delay at hot (the driver's pMOS is the largest part) is the lever left.

## sgen, fourth cut: inner-node stress (R-8), the select overlap, the operating point

(Run folder sgen5, branch sgen5; not integrated. Its tools, scripts/sgen_nodes.py and
the block bench's inner-node saves, are on that branch and on sgen6.)

Tools. scripts/sgen_nodes.py (`make sgen-nodes`): sgen alone with an ideal CK (35/40 ps
edges, 0 to 1.92 V at ff_cold, about clkbuf's fourth cut) and ideal phases, the array as
capacitors, every node saved; it rates every MOSFET by the largest of |Vgs|, |Vgd|,
|Vds| (as meas/post.py does) and every node against its supply. The block bench
(`make sgen-margins`) now saves 41 more inner nodes and prints inner_max_v,
ff_nodes_max_v (the nodes bench/pout.sp probes) and the eight worst. Trials below ran
sgen_nodes at ff_cold (about 2.5 CPU-minutes each) unless named. Not run with this cut:
the whole circuit (pout at ff_cold, ripple at ss_cold), the other four crossings.

Causes (third cut):
- Not only the nodes the row probes. sgen_nodes on the third cut at ff_cold: 612 of its
  660 devices over 1.98 V, 133 over 2.1 V, 40 over 2.2 V. The worst (2.34 V) are Vds
  across the clock devices of the clocked keepers: in a clocked inverter's stack the
  node between the clock device and the data device floats while both are off, and CK's
  edges lift it to 2.35 V (k1p) or pull it to -0.3 V, with the stored node at the other
  rail. Every flip-flop, frame flip-flop and word latch has two or one of them.
- Slave node S of the flip-flops, 0.20 V over VDDF 30 ps after CK's fall (block bench,
  S1 2.14 V at 51.17 ns, back by about 50 mV in 200 ps): as CKB rises, the slave gate's
  8.4 um pMOS turns off and puts its channel and overlap charge on S and MB; S floats
  (the nMOS of the gate does not conduct near VDDF, the keeper opens one inverter later
  and is 0.42 um). MB also rises 0.19 V, and so does the master node M, 0.16-0.21 V, at
  CK's rise when the master gate closes. The seed flip-flops alike (ST 2.159 V in pout,
  the row's worst). With S low the closing nMOS pulls S to -0.05 to -0.10 V: 2.02 to
  2.05 V across the output inverter's pMOS (|S - VDDF|, as meas/post.py takes it).
- Seed gate output SD (about 15 fF): 2.135 V as RT rises (the gate-drain charge of the 8
  um pMOS whose gate is RT and drain SD); +0.05 / -0.10 V at each CK rise (F1's master
  gate closing): 2.067 V across a device in pout.
- R0-R3, RS, RT: 30 to 65 mV over VDDF at each CK rise (the next flip-flop's master gate
  closing) and just before their own fall (S's fast rise through the output inverter's
  gate-drain charge); 15 to 55 mV under 0 V.
- The first values are the largest: VDDF starts at VDDC (1.98 V) from the operating point
  (no current) and settles to its 22 mV running drop with its 20 ns pole.
- Strobes LI, LQ 2.013 V (the output inverter's gate-drain kick as LB rises), W 2.007 V;
  on VDDC, which is 1.98 V at ff_cold, so a gate on VDDC has no room for any kick. The
  word latches' X nodes pass the words (VDDD, 1.98 V) and go over them when the gate
  closes (2.195 V in the block bench).
- Sign gate at a sign change (1.988 V across a driver device): both selects high for
  about 100 ps, SIN following SIX through the latch's NAND (SIY); the output floats and
  the rising select's gate-drain charge lifts it.
- Operating point: with R1 = R3 = 1 and both selects low (EN = 0) the sign gate's pull-up
  pairs are both off and the output floats; ngspice put IPB at 0.9 V, and the four line
  drivers drew about 7 mA from VDDL (1.76 V) until the clock had run (block bench at
  ff_cold after the keeper change; the lead's pout at ff_cold shows VDDL 1.757 V at 0.3
  ns with the third cut too). It inflated the bench's power (9.47 mW at ff_cold).

Trials (sgen_nodes at ff_cold: the row's nodes as max(V, VDDF - V); devices over 1.98 /
2.1 / 2.2 V; worst device):
- t0, third cut: S 2.180, ST 2.175, SS 2.096, SD 2.153, RS 2.045, RT 2.041, R 2.018;
  612 / 133 / 40; 2.344 V.
- t1, a half-size dummy pMOS on S driven by CK and a half-size nMOS driven by CKB: S 0.10
  V over VDDF at CK's fall but 0.22 V at CK's rise (the dummy's charge comes back before
  the slave gate opens): S 2.199, ST 2.234. Not kept.
- t2, the dummy on CKBB: S 0.186 V over VDDF at the fall (too late to help), 0.02 at
  the rise.
- t3, VDDF through 80 ohm (85 mV under VDDC) with a bleed while EN = 0 (1.58 kohm, about
  the flip-flops' running current, so the drop holds from the operating point), 70 fF
  of gate and a 4 um nMOS on SD, strobes and W's gates on VDDF, SIN from SIX through one
  inverter, the select gates' output n 12 / p 8 um, the CK dummy of t1: S 2.114, ST
  2.153, SD 1.966, RS 1.958, RT 1.947, R 1.932; 563 / 102 / 31. With 50 ohm (t4, 55 mV):
  S 2.147, SD 1.998, RS 1.990, R 1.963.
- t5, t3 without the dummies and with every keeper an inverter and a transmission gate
  (the clocked inverter's two inner nodes joined: same devices, no floating node): S
  2.090, ST 2.083, SS 1.993, SD 1.963, RS 1.959, RT 1.954, R 1.935; 576 / 28 / 0;
  worst 2.161 V (FS's master node: its gate passes P270, a VDDC net). Block bench at
  ff_cold: driver device 1.965 V (third cut 1.988), lines 1.965, data lines 1.963,
  ff_nodes_max_v 2.092 V (S2), inner_max_v 2.195 V (a word latch's X), widths
  24.78-25.05 %, edges 42.0/36.5 ps, setup/hold margins 327/62 ps.
- t6, t5 and the third term of the sign gate's pull-up (two 2 um pMOS in series on the
  two selects: output high whenever both selects are low): VDDL 1.896-1.911 V from the
  start (t5 1.755 V).
- t6 in the block bench (80 ohm, SD's capacitance), failures: at ss_cold_159 no pulse at
  all: through the two 8 um pMOS in series SD rose in about 0.4 ns with its 70 fF, F1's
  master node stopped at 1.0 V and never resolved. At ss_hot: widths 20.52-22.15 %
  (third cut 22.55-23.50), CK -> line rise 626.7 ps (584), fall 550.3 (534), rise skew
  9.5 ps, rising select 18 ps before the next R pulse (the n 12 / p 8 select gate):
  R's high level, 85 mV lower, slows the sign gates' nMOS on the line's rising edge. And
  the flip-flop bench (VDDF 85 mV under VDDC): setup 185 ps at ss_cold (third cut 156),
  205 at ss_cold_159 (176), CK -> R +27 and +31 ps. So the drop that holds R, RS and RT
  costs the pulse width and the setup margin; not kept.

The cut (t7): the third cut with every keeper an inverter and a transmission gate, SIN
and SQN from SIX and SQX through one small inverter, the sign gate's both-selects-low
pull-up, and the VDDF bleed while EN = 0 (VDDF's 20 ohm kept); t3's SD load, 80 ohm,
strobes on VDDF and n 12 / p 8 select gate reverted. 673 transistors. `make
sgen-margins` (tt / ss_hot / ss_cold / ff_cold; the header holds every figure):
- Meets: across a driver device 1.840 / 1.639 / 1.641 / 1.969 V (third cut 1.988 V at
  ff_cold: the sign change), lines <= 1.968 V and data lines <= 1.968 V at ff_cold;
  width at ss_cold_159 25.30-26.15 % (third cut 25.47-26.58, FAILED) and ss_cold
  25.23-26.10 % (25.38-26.41): the first pulse after a sign change is closer to the
  rest; setup, hold, strobes, data lines and selects positive at every corner; power
  6.73 mW at tt (6.46); edges 57.7/48.5 ps at tt; skew 2.5 ps at ss_cold; ripple share
  at 27.12 MHz 110/99 ps/V at tt and 236/251 at ss_cold (third cut 122/110, 263/272).
- sgen_nodes on the cut at ff_cold: worst device 2.242 V (a sign strobe NOR2's pMOS, its
  stack's inner node floating), 616 of 673 over 1.98 V (most on VDDC, 1.98 V there).
- Crossing tt_vddc_hi (same bench): lines 1.968 V, data lines 1.963, driver device 1.968;
  flip-flop nodes 2.159 V (ST), all saved 2.199 V (a word latch's X); width 23.96-24.08 %.
- Fails as before: width at ss_hot 22.45-23.27 % and ss_hot_159 22.26-23.31 % (third cut
  22.55-23.50 and 22.42-23.55; not worked on in this cut); inner nodes at ff_cold: the
  flip-flops' S 2.155-2.159 V, ST 2.153 V, FS's master node 2.162 V, a word latch's X
  2.195 V (inner_max_v; the block bench's saved nodes).
- Thinner: sign selects >= 8.4 ps at ss_cold_159 (third cut 17) and 41 ps at ss_cold (48):
  SIN now falls 54 ps after SIS rises there, the small inverter on SIX being no faster
  than the latch's NAND at ss_cold_159; at ff_cold it is, and the overlap's kick is gone.
- EN = 0 at ss_cold_159: the last line fall 1.47 ns after EN, a line still at 0.37 V at
  the bench's 1.5 ns mark (13 mV at 1.6 ns); elsewhere under 6 mV.

Next (R-8, what is left): the slave node needs its charge cancelled in time or a slave
that does not float when its pMOS closes (a dummy driven from CK comes back at the
rise; one from CKBB is late); FS's master should see P270 through a VDDF inverter; the
VDDC nodes need a dropped supply of their own (the words and P270 arrive at 1.98 V), and
the series stacks' inner nodes a fix of their own. A uniform VDDF drop buys R, RS and RT
but costs the hot width and the setup margin (t3, t6).

Bench and measurement fixes on the way:
- The flip-flop bench's setup sweep took a step where R already held the wanted value
  (the previous capture had failed) as a setup failure; with a faster D fall (t3's seed
  gate) such a step came 70 ps above the real setup time (225 against 185 ps at
  ss_cold). Now skipped; the third cut's runs give the same figures as before (156.4 ps
  at ss_cold, 175.6 at ss_cold_159).
- Its hold sweep (D back 40 ps before to 160 ps after the CK source's edge) put every
  step's D change before the real CK crossing at ss_cold_159 with that D: no hold time
  at all. Now -40 to 400 ps.
- The block bench's new saves named two nodes that do not exist (a wll's X is xwi0.x,
  not xwi0.xl.x): two 6-minute runs lost; the names were then checked against the node
  list of a sgen_nodes raw file.
- An operating point with a floating gate output (above) moved the power figure by 1.2
  mW: the bench's power window starts at the first pulse, inside VDDL's recovery.

## sgen, fifth cut: the pulse width over temperature, the seed without FT; the flip-flops' stress not met

(Run folder sgen6, branch sgen6; not integrated: no line pulses at the crossing ff 85 C
1.62 V, see "thin_oxide at ff_cold: three recorded attempts".)

Tools. Besides `make sgen-margins` and `make sgen-nodes`, a scratch deck (not kept; about
10 s a run): the four line flip-flops, FS and the seed gate, the four sign gates and
drivers into 0.55 pF, an ideal CK (35/40 ps edges, to VDDC - 60 mV) and P270, VDDF and
VDDL ideal sources set under VDDC by hand. It gave node peaks against CK's edges at
ff_cold and line widths and per-stage delays at ss_hot and ss_cold; its widths came
within about 0.5 % of the block bench's (fourth cut: ss_hot 22.43-22.71 against 22.45-23.27,
ss_cold 25.08-25.30 against 25.23-26.10, tt 23.63-23.82 against 23.98-24.18).

Pulse width (met). Cause of the hot-cold spread (scratch, fourth cut, mean delays in ps,
ss_hot / ss_cold): line rise = CK->S 136.7/127.9 (CKBB, slave nMOS), S->R 159.2/164.9 (R's
pMOS), R->Y 182.5/148.4 (sign gate nMOS pair), Y->line 112.8/124.8 (driver pMOS); line fall
= CK->S 167.1/184.4 (slave pMOS), S->R 121.4/117.0, R->Y 146.4/172.8 (sign gate pMOS pair),
Y->line 97.2/93.8. At ss (1.62 V) every pMOS-driven stage is faster hot than cold and
every nMOS-driven stage slower; the rise path's largest nMOS stage (the sign gate's 12 um
pair into the 176 um driver) gave +34 ps hot, the fall path's pMOS pair -26 ps: the
width moved 61 ps (2.6 %) between the two corners. Fix: make the rise path's nMOS stage
fast (sign gate nMOS 28 um, was 12) and its pMOS stage slow (R's pMOS 10.4 um, was 16),
driver nMOS 32 um (was 36, fall edge still <= 60 ps at tt). Trials (scratch; ss_hot,
ss_cold, ss_cold_159 widths %):
- nMOS 20: 25.88-26.06, 27.92-28.15 (spread 2.1 %); nMOS 20, pMOS 88: 23.01-23.24, 24.97-25.11
  (the pMOS's drains load Y and slow the line's rise).
- nMOS 20, driver nMOS 48: 25.10-25.27, 27.38-27.50; nMOS 20, R p12/n10: 22.09-22.53,
  23.90-24.27 (1.8 %); nMOS 28, R p12/n10: 23.45-23.83, 24.73-25.22 (1.3 %); R p12/n8:
  24.64-24.95, 25.78-26.13; R p12/n9: 24.00-24.35, 25.22-25.64.
- Failure: with R's pMOS at 12 um (R p12/n9) the chain broke at ss_cold_159 (one line
  without pulses, another narrowed to 22.0 %): R also drove the next flip-flop's D and the strobes, and its slower rise with the
  sign gates' wider nMOS ate the chain's setup (CK->R1 rise 304 ps at ss_cold_159 before).
  With R's pMOS back at 16 um (nMOS 28, R n12 / n14) the spread was 2.2-2.5 % again.
- Fix of the failure: a second output Q = !S in each line flip-flop (3.36/1.68 um) for the
  next D, the strobe, the seed gate and the dummies; R drives only the sign gates. CK->Q1
  rise at ss_cold_159 238 ps (scratch). Then R p8/n8: 21.93-22.34, 22.99-23.44; R p10:
  24.40-24.61, 25.77-25.92, c159 25.96-26.12; R p11: 25.31-25.42, 26.82-26.85; R p10 with
  driver nMOS 32: 24.21-24.43, 25.61-25.76, c159 25.80-25.97, tt 24.73-24.91.
- Block bench with R p10: ss_hot 23.42-24.20 % (short by 0.08), ss_cold_159 24.81-25.86;
  R p10.4 kept (below).

Seed without FT. FT only delayed RS by one CK period for SD = RS.!RT; SD = RS.!Q1 makes the
same one-slot token (Q1 is high in slot 1, so SD falls where RT rose; F1 cannot hold it
longer, its own output ends it). FT's 18 devices, ST and RT are gone (ST was the whole
circuit's worst node, 2.159 V in pout at ff_cold); Q0, Q2, Q3 carry a dummy of the seed
gate's input. FT at minimum size was tried first: ST stayed at 2.12 V (scratch, ff_cold),
its kick and its node shrinking together. SD (scratch, ff_cold): 2.135 -> 2.03 V.

Flip-flop stress (not met). Cause, seen in the scratch at ff_cold (VDDF 25 mV under VDDC:
S 2.15, M 2.157, MB 2.14, R 1.99, S's low -0.065, M's low -0.16 V): (1) S high, CK falling:
CKB's rise turns the 8.4 um slave pMOS off; while it still conducts its gate-channel
charge lifts S and MB together, then its overlap lifts S alone; CKBB rings 0.1 V over VDDF
on CKB's rise and adds to it through the slave nMOS; (2) M and MB likewise as the master
closes; (3) R rings 35 mV over VDDF as S rises slowly through the 16 um inverter (Miller).
Trials (scratch, ff_cold; S / M / MB highest, V; VDDF 1.955 V unless named):
- CK through an always-on transmission gate (CKD) onto a dummy pMOS on S (4.2 um): S 2.047;
  with the master pMOS on CKD and a dummy pMOS on M driven by CKB: 2.027 / 1.996 / 2.063;
  a dummy nMOS on M driven by CKD: M's low -0.16 -> -0.11. One CKD for all four: 2.031
  (1.68 um gate), 2.053 (3.36 um, early at CK's rise).
- The CKD dummies with VDDF 1.935 and the master inverter 8.4/4.2, CKBB's pull-down 3.36: 1.991 / 1.934 /
  1.999, S's low -0.065, R 1.966; but the pulses narrowed 2.5 %, and at ss_cold (VDDF 30 mV
  under) the transmission gate (0.42 um) took 300 ps to bring CKD to 1.19 V and the chain
  stopped (three lines without pulses); the slave nMOS on CKD: CK->R 474 ps at ss_hot.
- Slave keeper's pMOS on CK and keepers 2.52 um: S 2.089; with the master pMOS on CKBB
  and master keepers 1.26: 2.070 / 2.042; keepers 4 um: 2.047; with a 5.04 um slave pMOS:
  2.020, but CK->R fall +70 to +90 ps at ss. Keeper pMOS on CK with 1.26 um keepers alone:
  S 2.125, and at ss_cold one line lost its pulses.
- Ordered clocks (CKB rising slowly so the slave pMOS turns off while S follows MB, the
  master on two more inverters so it opens only after that, keeper pMOS on CK, keepers
  1.68): S 2.028, M 2.037, R 1.958 at ff_cold; at ss_cold CKB's slow rise took the whole
  low phase and the master never opened (no pulse at all; CKB's pMOS 0.84, 1.26, 1.68 um).
- A uniform VDDF drop buys little: the flip-flops draw 1.41 mA at ff_cold and 1.08 to 1.15
  mA at ss (scratch), so 80 mV at ff_cold is 60 mV at ss (the fourth cut's t3 / t6).
None kept: each either broke the chain at a slow corner or left S 50 to 70 mV over VDDF.
What is left for R-8 in the flip-flops needs a latch that does not pass its stored node
through a large gate that a fast clock edge turns off (for example a clocked-inverter
slave with its clock devices at the rails and a keeper on the inner nodes, or a
pulsed latch), or a clock whose edges are slowed by a delay that tracks the corner.

The cut (kept): each line flip-flop with a chain output Q (3.36/1.68 um) beside R, R's
pMOS 10.4 um (was 16), keeper fed from Q; sign gate nMOS 28 um (was 12); driver nMOS 32
um (was 36); FT removed, seed gate NOR(SS, Q1), a dummy of its input on Q0, Q2, Q3;
strobes and their dummies on Q. 669 transistors (673). `make sgen-margins` (tt / ss_hot /
ss_cold / ff_cold; the header holds every figure):
- Meets: width 25.05-25.26 / 23.91-24.60 / 25.47-26.21 / 25.44-25.51 %, ss_cold_159
  25.36-26.33, ss_hot_159 23.68-24.55 (fourth cut: ss_hot 22.45-23.27 and ss_hot_159
  22.26-23.31 FAILED); edges 44.3/52.6 ps at tt, <= 72.4 ps at the slow corners; skew 2.2
  ps at ss_cold (3.8 at ss_cold_159); setup margin 95 ps at ss_cold, 60 at ss_cold_159
  (61), hold >= 65 ps; selects >= 101 ps at ss_cold and 72 at ss_cold_159 (fourth cut 41
  and 8: SIN's fall no longer races R); ripple share at 27.12 MHz 108/103 ps/V at tt,
  249/248 at ss_cold; power 6.99 mW at tt (6.73: the wider sign-gate nMOS).
- Thin: the width's margins are 0.41 % (ss_hot), 0.18 % (ss_hot_159), 0.29 % (ss_cold) and
  0.17 % (ss_cold_159): inside a corner the pulses still spread 0.7-1.0 % (the first pulse
  after a sign change and a word load; not worked on).
- New failure (R-8): across a driver device 2.022 V at ff_cold (fourth cut 1.969): the
  sign gate's output (the driver's gate) reaches 2.018 V while its axis is not loaded
  (before the first load and after EN falls; 1.958 V with the lines running). Cause: R's
  rise couples into Y through the B device's gate-drain overlap, now 28 um wide, while Y
  is held only through the pull-up pairs (VDDL 1.910 V there). Not mended for lack of
  time; candidates: hold R low while the axis is not loaded, or a firmer both-selects-low
  pull-up.
- EN = 0 at ss_cold_159: a line is still at 0.63 V at the bench's 1.5 ns mark (fourth cut
  0.37), last fall 1.48 ns after EN: the smaller driver nMOS.
- Fails as before (R-8, ff_cold): S0-S3 2.143-2.148 V (the flip-flop nodes pout probes),
  a word latch's X 2.195 V, FS's master node 2.166 V.
- Whole circuit (signoff sim, schematic, extracted array): pout at ff_cold pout_dbm 7.602
  (met), pdc 57.6 mW (met), thin_oxide_max_v 2.1278 V (missed; third cut integrated
  2.159 at ST), worst at "sgen s3 gate s3-vss"; then S0-S2 2.126-2.128, SD 2.086, SS
  2.065, Q1-Q3 2.021-2.024, the four drivers 2.019 (the driver gates' kick above), RS
  2.007, R0-R3 1.987-1.989; VDDF at most 1.957 V, VDDL 1.911, CK 1.922. ripple at
  ss_cold sideband_dbc -36.44 (met; limit -30, was -36.5).
- sgen_nodes (every device by |Vgs|, |Vgd|, |Vds|), before (fourth cut) / after: ff_cold
  worst 2.242 / 2.241 V (a sign strobe NOR2's pMOS, its stack's inner node), over 1.98 V
  616 of 673 / 611 of 669, over 1.97 V 621 / 637; tt_vddc_hi worst 2.214 / 2.213 V, over
  1.98 V 616 / 610, over 1.97 V 622 / 644 (more devices between 1.97 and 1.98 V: the Q
  inverters and the wider sign-gate nMOS on R's kicks). Flip-flop nodes at ff_cold after:
  S0-S3 2.143-2.150, SS 2.076, SD 2.069, Q1-Q3 2.04, RS 2.009, R 1.99 V; at tt_vddc_hi
  before: ST 2.167, S 2.136-2.155, SD 2.130, RT 2.025, R 1.999; after: S 2.149-2.151, SD
  2.079, Q 2.045, R 1.991 V. Widths (ideal clock): tt_vddc_hi 23.76-23.91 / 24.96-25.09 %.
- Not run on this cut: `make sgen-crossings` (the block bench's five crossings), mismatch,
  layout; the whole circuit at corners other than pout/ff_cold and ripple/ss_cold.

## array, comb and the bench's balun and bias

- Comb switch overstress (DR-10): with nfet_01v8 switches and a VDD/2 bias, the on
  switch's drain swung +/- 75 mV around VSS with the drains' harmonic currents, which
  with a 1.98 V gate at ff_cold puts more than 1.98 V across a 1.8 V gate. Fix: the
  switches are nfet_g5v0d10v5 with the off node held at VDD through 250 kohm of
  res_high_po (the architecture allows either).
- VCAS moved with the code: a cascode holds channel charge only while its unit
  conducts, so 126 cascode gates draw about 1.3 pC more at full code than at zero.
  With 20 pF on VCAS it fell 60 mV (10 % of the current) after a zero-to-full step,
  recovering in about 15 ns. Fix: about 200 pF (bench element), a 6 mV (1 %) step; a
  low-impedance VCAS source is the better fix, still open.
- Balun: tuning only the secondary's leakage reactance (6.2 pF) left the drains about
  31 ohm at 2.5 dB loss; resonating the whole secondary (2.2 pF C0G) gives the
  architecture's 90 ohm (93.7 ohm in the block bench) at 1.95 dB.

## swap_glitches read sign changes as glitches

- Seen (bench top, tt, schematic, integration run): swap_glitches = 25 with
  every pulse 562-591 ps wide; the first fix (cycles counted per axis from its
  positive line's slot) still gave 6, all on the Q lines at the three Q sign changes.
- Cause (measurement): the count asked each line for one pulse per carrier cycle in
  fixed windows. A sign change moves an axis's pulses between its two lines, and sgen
  makes the change at the axis's half-cycle boundary (I before IP's quarter, Q before
  QN's quarter, where the words load): a line then carries its pulses half a cycle
  early or late, which is the clean negation of the waveform, not a glitch.
- Fix (meas/pulses.py, axis_glitches): an axis's two lines together must carry one
  full-width pulse in each half cycle. Same run: 0. A test case keeps a clean swap at
  0 and a 50 ps sliver counted.

## Mismatch sample 8 stops at 6.1 ns (phase and leak, tt)

- Seen (whole sign-off run, clean clone, schematic): the eighth mismatch sample at tt
  of both the phase and the leak bench stops at 6.1 ns, "time step too small", the
  solver naming the stepped word source's branch; samples 1-7 and the corners run to
  the end. The same deck by hand with Sparse 1.3 instead of KLU stops at 6.12 ns too,
  so it is this seed's mismatch, not the solver: about 4 ns after EN rises, while
  div4 and sgen start.
- By hand, the same deck with a larger gmin and a 1 Gohm shunt on every node still
  stops (6.16 ns); with Gear integration (`method=gear`) it runs past 12 ns, which
  points at trapezoidal ringing on a fast node rather than a real instability.
- Not fixed yet: the rows iq_phase_mismatch and carrier_leakage_mismatch stay open.
  Next: Gear integration for these benches (or the node found and damped), then all
  nine runs of each again.
- Second circuit (sign-off run of this landing, extracted array, sgen second cut): the
  eighth sample still stops, phase at 6.29 ns (trouble at a node of sgen's filter
  capacitor) and leak at 6.46 ns (a node of sgen's seed flip-flop); samples 1-7 and
  every corner run to the end.
- Tried by hand on the same sample-8 deck, 12 ns each: Gear gets past 6.3 ns, and so
  does trapezoidal integration with damping (`.option xmu=0.4`); Sparse 1.3 did not
  finish in the time given and was stopped. With xmu = 0.4 the whole sample-8 phase
  deck runs to the end, 89.619 deg; the nominal tt deck reads 89.519 deg with it
  against 89.514 deg without (285 against 315 s of CPU), where Gear moved the phase
  0.2 deg (run-time levers above). So xmu = 0.4 in [spice] options is the fix to take,
  with a whole sign-off run to show every figure again; it came after this landing's
  sign-off run had started, so the two mismatch rows stay pending for now.
- Taken ([spice] options = "klu xmu=0.4" in signoff/vetiq.toml, every bench). Bench
  leak at tt with its 8 samples (signoff sim, extracted array): all nine runs reach the
  end, -79.00 dBc nominal, samples -79.12 to -78.90 dBc.

## The top bench's EVM could not see a modulator's own errors (R-1, RP-3)

- Seen (review of the first circuit, synthetic phasors through meas/evm.py): the
  response fitted on the circuit's own step frames had an image term, so a dead Q axis
  read -301 dB and a 1 dB, 3 deg I/Q error -298 dB.
- Cause (measurement): a response fitted on the modulator under test absorbs whatever
  that modulator does, errors included.
- Fix (bench/top.sp, bench/reference.spice, meas/post.py): a reference modulator in the
  same deck, ideal pulses and unit currents behind its own comb, balun and 50 ohms,
  runs the same codes at ideal times (bench/reference_codes.spice, generated with the
  codes file); every carrier cycle of the circuit's burst, the first after each load
  included, is scored against the same cycle of the reference with one complex gain.
  Cycles are counted from the circuit's own IP-slot pulses, frame 0 at the IP-slot
  edge nearest to a fixed offset after CKR's launching edge, so a load one cycle late
  scores against the wrong cycle. The step frames (no longer needed for a fit) left
  the sequence: 17 frames, 369 ns (was 520 ns).
- Checked: pytest cases of known answer (a dead axis, a 1 dB and 3 deg I/Q error, a
  sign one cycle late read worse than -26 dB; an ideal modulator better than -40 dB).
  Bench scoring (tt, ideal modulator timed by the logic, 2 ns ahead of the reference):
  -103.7 dB; the same deck with the I code loaded one carrier cycle late (by hand, not
  kept): -15.4 dB.

## Phase bench windows (run time, R-6)

- The phase and leak decks ran 97 ns with two 8-cycle windows. Cut to 4-cycle windows
  placed from CKR's fall after the code step. First try (56 ns, windows 4 cycles before
  the Q load and 6 cycles after it): 90.28 deg at tt against 90.97 deg in the old deck.
- Cause: after the array's first load (code zero to I-only, near 14 ns) the carrier's
  phase moves for about 6 cycles (3, 1.9, 0.7, 0.2, 0.03 deg a cycle: per-cycle
  phasors of the same run), and the first window began only 3.3 cycles after it; after
  the I-only to Q-only step the phase still moved 0.4 deg a cycle 6 cycles on.
- Fix: the phase bench steps after CKR's third rise (first window 26 ns after the first
  load) and both benches take their second window from 8 cycles after the load: phase
  79 ns, leak 61 ns. Phase at tt then 90.70 deg (run by hand on signoff's deck,
  trapezoidal, 10 ps cap).

## Run-time levers measured on the phase bench (R-6)

The same deck (phase, tt, schematic, first-cut sgen, 79 ns), run by hand on signoff's
netlist with one option changed at a time; CPU seconds of ngspice on a machine shared
with other runs (so a little high):

| lever | iq_phase_deg | iq_gain_db | CPU s |
|---|---|---|---|
| trapezoidal, 10 ps cap (as the benches run) | 90.697 | -0.130 | 397 |
| trapezoidal, 5 ps cap (accuracy reference) | 90.662 | -0.125 | 682 |
| trapezoidal, 20 ps cap | 90.893 | -0.159 | 299 |
| Gear, 10 ps cap | 90.882 | -0.157 | 414 |
| trapezoidal, 10 ps cap, bypass=1 | 90.681 | -0.130 | 380 |

- The 10 ps cap is within 0.04 deg of the 5 ps one; a 20 ps cap saves 25 % and moves
  the phase 0.23 deg; Gear moves it as much and saves nothing; bypass saves 4 % here.
  So the phase, leak and ripple benches keep the 10 ps trapezoidal step; a 20 ps cap
  is taken only where a bench's figure is shown to move less than 0.1 dB by it.
- The top bench (tt, extracted array, second-cut sgen, 369 ns, run by hand on signoff's
  deck, scored against the same reference): 10 ps cap -37.30 dB in 2,081 s of CPU,
  20 ps cap -37.21 dB in 1,875 s (-10 %), swap_glitches 0 in both. Not taken: 10 % for
  0.09 dB; the cap stays at 10 ps on every bench.
- The top bench's burst cut from 8 symbols to 6, each still held 2 frames with at least
  three sign changes on each axis (scripts/make_symbols.py, same seed): 13 frames, 296
  ns (was 369 ns), about 20 % of the bench's CPU. Fewer frames a symbol would have
  doubled the code steps per scored cycle: the pytest case of an ideal modulator behind
  a network with memory then read -39.4 dB against its -40 dB bar, so the hold stayed
  at 2 frames (with 6 symbols that case reads -41.6 dB, the dead axis -2.7 dB, the 1 dB
  and 3 deg I/Q error -24.7 dB). The sequence's EVM is not the same sample as before,
  so function_tt's figure is not comparable one to one with the 8-symbol runs.

## The top bench's frame offset (sgen second cut)

- Seen (bench top, tt, extracted array, sgen second cut): evm_db -20.48 with the
  reference loading I before IP's slot and Q before QN's; no whole-cycle offset of the
  circuit's frames did better than -20.5 dB.
- Cause (bench): the reference did not load as sgen's second cut does. sgen loads Q in
  IP's quarter and I in QN's quarter (each idle for that axis), so the first new pulses
  of a frame are QN and IN; the reference's I changed one quarter earlier.
- Fix: the reference loads Q in the middle of IP's slot and I in the middle of QN's
  (scripts/make_symbols.py), cycles are counted from QN's slot in both, and the scoring
  bench's modulator loads the same way. Frame 0 of the circuit starts at its QN-slot
  edge nearest to CKR's launching edge + 5.4 carrier cycles: the circuit's QN edge sits
  at 5.396 cycles at tt. Checked on the same run's circuit output against the new
  reference (the reference alone re-simulated at tt, Sparse 1.3): -37.30 dB at that
  frame, -12.76 and -12.53 dB one cycle early and late.
- Seen on the way: the reference alone (comb, balun, ideal sources, no array) stops at
  7.28 ns under KLU, "time step too small" at a comb switch's drain, with no current
  flowing; with Sparse 1.3 it runs. In the top deck, with the circuit, KLU runs it.

## Ripple row, attempt 2 of 3: the whole circuit (clkbuf third cut, sgen second cut)

- Run: bench ripple, the sign-off run of this landing (clean clone; extracted array;
  clkbuf third cut and sgen second cut, both with their early stages on RC-filtered
  local supplies): -35.75 dBc tt, -30.68 dBc ss_hot, -29.29 dBc ss_cold, -40.58 dBc
  ff_cold (limit -30). First circuit: -30.10, -9.4, -5.7, -38.7 (the slow corners then
  had no working sgen).
- Analysis: a sideband of pi fc S x 30 mV for an edge sensitivity S; -29.29 dBc is
  S = 840 ps/V at ss_cold. The block figures at 27.12 MHz: clkbuf 183 ps/V (bench clkbuf,
  ss_cold), sgen's CK-to-line share 461 (rise) and 448 (fall) ps/V (make sgen-margins,
  ss_cold), against a 550 ps/V budget for both; the rest is div4's part of the seed path,
  the array's response and the output network.
- Not met at ss_cold: the row stays pending. Attempt 3 began (sgen third-cut trials, in
  their note above: a 1 nF filter and a split driver brought sgen's share to 394 / 237
  ps/V at ss_cold, but no trial held the pulse width and the stress limits at every
  corner; the clkbuf fourth cut moves its share from 183 to 227 ps/V), and is not
  finished: the next cut filters the line driver's pMOS supply and takes up the rise.

## Ripple row, attempt 3 of 3: the whole circuit (sgen third cut, clkbuf fourth cut)

- Changes: sgen's sign gates, selects, line drivers and data-line drivers on VDDL
  (VDDC through 30 ohm and 670 pF), its flip-flops on VDDF (20 ohm, 1 nF, was 500 pF)
  with a local CKBB for the slave; clkbuf's output stage on its own filtered supply vo
  (about 130 ohm, 204 pF), vf on about 160 ohm (both sections above). Block figures at
  27.12 MHz, ss_cold: sgen's CK -> line 263 (rise) / 272 (fall) ps/V (second cut
  461/448), clkbuf 84.9 ps/V (third cut 183).
- Runs (bench ripple, signoff sim, extracted array, both cuts together): -36.52 dBc at
  ss_cold, -39.41 dBc at ss_hot (limit -30; attempt 2: -29.29 and -30.68). The sign-off
  run's four corners are in the README's results table.
- Measurement trap found on the way: the bench's window (27 to 101 ns) lay inside the
  settling of the new local supplies (time constants 20 to 33 ns, from the operating
  point to their running drop). Same ss_cold run to 234 ns, window of two ripple periods
  ending at 101 / 134 / 168 / 201 / 234 ns: -39.41 / -37.02 / -36.59 / -36.52 / -36.52
  dBc (ss_hot: -42.47 / -39.90 / -39.47 / -39.40 / -39.41). So the early window read
  2.9 dB too well; the bench now ends at 201 ns (window from 127 ns), which agrees with
  the 234 ns one to 0.01 dB, at about twice the CPU of the 101 ns deck.
- The row is met at the corners run; the three attempts are recorded (attempt 1: first
  cut, attempt 2: clkbuf third cut and sgen second cut, attempt 3: this one).

## The local supplies settle for about 100 ns after the operating point: the phase bench

- Seen (bench ripple at ss_cold, carrier phase of each cycle averaged over each ripple
  period, which removes the ripple's own modulation): the carrier's phase drifts 3.46
  deg over the first 37 ns block from 20 ns, 0.72 over the next, 0.19, 0.04, then
  stays (ss_hot 2.81, 0.54, 0.13, 0.03); its amplitude 0.08 dB, then under 0.01 dB.
- Cause (bench): every bench starts from an operating point, where clkbuf's vf and vo
  and sgen's VDDF carry no switching current, and settles to the running drop with the
  filters' 20-33 ns time constants; the clock path's delay follows (about -450 to -900
  ps/V at DC at ss_cold). In use the clock runs before EN, so clkbuf's supplies have
  settled, and sgen's bleeds hold VDDL's drop while EN = 0; VDDF's share was not
  measured alone.
- Effect on the phase bench: its I-only and Q-only windows were 27 ns apart inside that
  drift. In the new deck's run at ss_cold, the I-only carrier's own phase moved -1.31
  deg between the old deck's two window positions (36.5 and 63 ns), -0.35 deg between
  70 and 97 ns, and -0.01 deg across 105-113 ns.
- Fix (bench/phase.sp): the step after CKR's seventh rise (115.25 ns; deck 153 ns, was
  79), so both windows lie after the settling: iq_phase 89.709 deg at ss_cold (signoff
  sim, extracted array). About twice the phase bench's CPU (12 runs in CI).
- Not changed: the leak bench (an amplitude ratio at -79 dBc against a -40 dBc limit;
  the amplitude moves under 0.1 dB), pout (the last frame of 100 ns, amplitude settled
  to under 0.01 dB), and the top bench, whose burst begins about 25 ns after the start
  and so includes the drift, as a transmitter enabled together with its clock would.
- Open for the datasheet and the next cut: where the carrier's phase lands after EN
  with the clock already running (EN after the supplies settle), which needs a bench of
  its own.

## Crossed corners (outside CI)

Each block's shortest bench, once, at the crossings the specification's ranges allow:
ff at 85 C and 1.62 V (ff_hot_lv), tt with high and with low R and C (tt_rc_high,
tt_rc_low), tt with VDDC 1.62 V under VDD 1.98 V (tt_vddc_lo) and the reverse
(tt_vddc_hi); scripts/blockbench.py's corners, schematic blocks unless named.

| block | bench | result at the five crossings |
|---|---|---|
| clkbuf (third cut) | bench/clkbuf.sp through scripts/cross.py (`make cross`) | passes: phase margin 89.7 to 94.4 deg, start-up 76.6 to 91.0 ns, 27.12 MHz ripple 49 to 124 ps/V (highest tt_vddc_lo) |
| div4 | bench/blocks/div4_start.sp (`make cross`) | passes: phases in order within 4 to 5 CK edges at four EN timings; CKR 18.433 to 18.435 ns, duty 50.1 to 50.2 % |
| array and comb | bench/array_leak.sp on the array's schematic (by hand through scripts/blockbench.py) | passes: I-only carrier +4.22 to +4.78 dBm, code zero -114 to -128 dBc (schematic: no drawn coupling) |
| comb | bench/blocks/comb_ac.sp | T = 8: 3.94 to 5.03 pF, Q 82 to 107 |
| bench bias | bench/blocks/bias_dc.sp | unit 0.349 to 0.352 mA; VCAS 1.40 to 1.48 V |
| sgen (second cut) | `make sgen-crossings` (this landing's sgen, by hand) | timing passes at all five: setup margin 234 to 351 ps, hold 82 to 118 ps, data lines 112 ps or more after and 275 ps or more before the pulses, widths 24.4 to 25.6 %, no glitch; stress misses at tt_vddc_hi (VDDC 1.98 V): line 2.026 V, 2.153 V across a driver device, data line 2.047 V |

One crossing misses: sgen's stress at tt_vddc_hi, the same overshoot that fails the
row thin_oxide at ff_cold (the row's pending entry names both), and worse there because
VDDC is at its top with typical devices; it is listed, not kept as a row, since the row
thin_oxide at ff_cold already fails for it. Everything else at the crossings passes.

### Crossings again on the integrated third-cut sgen and fourth-cut clkbuf

Run once more, outside CI, after the two cuts were integrated (`make cross`, `make
sgen-crossings`; schematic blocks):

| block | result at the five crossings |
|---|---|
| clkbuf (fourth cut) | passes: phase margin 86.4 to 92.7 deg, start-up 121.0 to 136.6 ns, 27.12 MHz ripple 27.7 to 58.1 ps/V (highest tt_vddc_lo) |
| div4 | passes: phases in order within 5 CK edges at every EN timing |
| sgen (third cut) | timing passes at all five: setup margin 191 to 300 ps, hold 70 to 105 ps, selects 179 ps or more, data lines 131 ps or more after and 312 ps or more before the pulses, widths 24.0 to 24.4 %, no glitch; stress misses at tt_vddc_hi: 1.984 V across a driver device (line 1.968 V, data lines 1.963 V); the flip-flops' inner nodes are not in this bench's figure (2.17 V there in sgen's own run of the crossing) |

What failed: sgen's stress at tt_vddc_hi, the driver's gate at a sign change (1.984 V)
and the flip-flops' inner nodes, the same causes that keep the row thin_oxide open at
ff_cold. Everything else passes at the crossings.

## sgen's block bench compared the Q strobes with the I words

- Seen (reading scripts/sgen_margins.py after integration): the "words stable around
  every strobe" figure took the Q axis's strobes against the I word lines (iw0, iw7),
  since the deck saved no Q word line. The second cut's 5.57 ns holds for I only.
- Fix: bench/blocks/sgen_timing.sp saves qw0 and qw7 and the script uses them. Not run
  again in this landing; the whole-circuit benches, whose Q words come through the
  same latches, read every Q code where expected (top bench at tt and ss_hot, phase
  bench at every corner).

## The reference modulator stops the top bench at ss_cold and ff_cold

- Seen (sign-off run of this landing, clean clone): the top bench at ss_cold and at
  ff_cold stops at 7.27957 ns, "time step too small" (1.25e-23 s), at an sgen word
  latch node (ss_cold) and with no node named (ff_cold); tt (-37.29 dB) and ss_hot
  (-37.35 dB) run to the end. 7.27957 ns is the second rising edge of the reference's
  IP pulse source (5 ns - 25 ps + one carrier period), and the reference alone (comb,
  balun, ideal sources) stopped at the same instant under KLU at tt, with no current
  flowing (its note above).
- Cause (bench): ngspice lands on the PULSE source's repeated breakpoint with a step
  of 1e-23 s, which KLU cannot take; the circuit beside it only names the node where
  it gave up.
- Fix to take, with a whole sign-off run to show it: the reference's four 25 % pulses
  made without breakpoints (for example a B-source of a cosine of time through a smooth
  threshold, or PWL edges written by scripts/make_symbols.py), then the top bench at
  every corner. Tried on the reference alone (bench/reference.spice with its four
  PULSE sources replaced by B-sources 0.5 (1 + tanh(40 (cos(2 pi fc (t - centre)) -
  cos 45 deg))), edges about 50 ps, KLU, by hand): it runs to the end at tt and at
  ss_cold, where the PULSE version stopped at 7.28 ns. Until the whole run shows it,
  the rows function and swap_glitches have no figure at ss_cold and ff_cold and stay
  pending.
- Taken (bench/reference.spice, this landing): the four reference pulses are B-sources
  0.5 (1 + tanh(40 (cos(2 pi fc (t - centre)) - cos 45 deg))), centres a CK period
  apart, about 30 ps 10-90 % edges, running from time zero (they carry no current before
  the first nonzero code). Bench top at ss_cold (signoff sim, extracted array, second-cut
  sgen, third-cut clkbuf, 296 ns deck): runs to the end, evm_db -34.23 dB, swap_glitches
  0 at both levels.
- Cost to the scoring row (bench scoring, signoff sim): -79.24 dB at tt and -78.70 dB at
  ss_cold, against -103.7 dB with PULSE references. By hand on the same tt deck without
  xmu = 0.4: -80.66 dB, and -90.03 dB with the modulator under test's pulses given the
  reference's tanh shape too. So the residue is the two pulse shapes' different
  harmonic content through the network while codes step (and 1.4 dB of it the
  integration's damping), about 53 dB under the function rows' -26 dB: kept.

## The clock path started at its running level (run time, R-6)

- Seen (bench phase with the step after CKR's seventh rise, schematic with the drawn
  array, third-cut sgen, fourth-cut clkbuf, signoff sim one corner at a time, supplies
  saved and averaged over each carrier cycle): from the operating point, where CLKIN
  stands still, clkbuf's vf and vo start away from their running level (tt: vf 12 mV
  over it, vo 20 mV under; ss_cold both about 53 mV over; ff_cold vf 18 mV and vo
  130 mV under, the output stage's crossover current at its trip point) and settle with
  time constants of 26 to 33 ns. The carrier's phase follows: the I-only carrier's
  phase moved 0.33 deg at ss_cold between the windows of a step after the fifth rise.
  sgen's supplies at the same operating point (EN = 0): VDDL, held by the bleeds, 1.7397
  V at tt, 1.5648 at ss_cold, 1.7624 at ff_cold against 1.7129, 1.5394 and 1.9002 V
  running I-only (so the bleeds draw too much at ff_cold: 138 mV under the running
  level); VDDF 1.7991, 1.6194, 1.9784 against 1.7744, 1.5969, 1.9567 V.
  The running levels are a near-constant share of VDDC: vf 0.9612 (tt), 0.9642
  (ss_cold), 0.9619 (ff_cold); vo 0.9662, 0.9673, 0.9698.
- Fix (bench/clock_running.spice, in the phase and ripple benches): `.ic` starts vf at
  0.962 VDDC and vo at 0.968 VDDC, the state in use, where the clock runs before EN.
  Not in pout (its thin_oxide figure keeps the clock's own start, where CK's first
  edges ride on an unsettled vo), leak (an amplitude ratio), start and top (unchanged
  this landing).
- Phase bench, same runs with the initial levels (deck still 153 ns): iq_phase 89.659
  deg at tt (89.661 without), 89.784 at ss_cold (89.709 without: the run without them
  was still settling at its windows, vf 0.7 mV over its final level at 147 ns), 89.649
  at ff_cold (89.651 without). The I-only carrier's phase between the two window
  positions of a step after CKR's third, fourth and fifth rise: tt -0.195, -0.091,
  -0.051 deg; ss_cold -0.440, -0.195, -0.098 (without the initial levels -1.174,
  -0.611, -0.333); ff_cold +0.008, -0.004, -0.035 (without +0.126, +0.065, -0.062). What is left is sgen's VDDL and
  VDDF settling after EN. The deck steps after the fifth rise (78.37 ns), 116 ns long
  (was 153 ns).
- Ripple bench at ss_cold with the initial levels (201 ns run, sideband read over two
  ripple periods ending at 120 to 201 ns): -36.04, -36.43 (130), -36.75 (140), -36.54
  (150), -36.46 (160), -36.55 (180), -36.54 (201) dBc; the previous landing's
  verification run without them: -35.22, -36.43, -37.25, -36.45, -36.24, -36.67,
  -36.52. The deck ends at 150 ns (was 201 ns).
- Also seen in both benches: with static words the carrier's per-cycle amplitude and
  phase step by about 0.007 dB and 0.3-0.45 deg every 12 carrier cycles (27.65 ns);
  present with and without the initial levels, not explained yet; the 4-cycle windows
  and the ripple bench's two-period window read it as it falls.

## The clkbuf bench's run time (R-6)

- Seen: bench clkbuf took 1,788 s at ff_cold in the previous landing's verification
  run against 375 s at tt. Its ripple transient at ff_cold: 42,734 time points for
  272 ns with 13.3 Newton iterations each (ngspice rusage).
- Cause: the loop-gain copy (the buffer core with its bias loop opened by a 1 MH
  inductor and a 1 F injection capacitor) ran in every transient, driven by the clock.
  A 30 ns piece of the transient at ff_cold: 56 s with the copy, 9.2 s without it; with
  the copy's input held at CLKIN's DC level (so that it sits at its trip point) more
  than 600 s for the same piece (stopped).
- Fix (bench/clkbuf.sp): the copy's input from its own 0 V source behind 50 ohms (its
  operating point, and so the .ac, as before), and its supply VD set to 0 V after the
  .ac: the copy is dead in the transients. bench clkbuf at ff_cold (signoff sim): 330 s
  of analysis for all three transients (ripple 117 s, 0.2 V input 116 s, start-up 97
  s), with the same figures: phase margin 92.94 deg, start-up 122.14 ns, 0.2 V swing
  1.943 V, ck_ripple_ps_per_v 28.61 (28.62 in the previous verification run).

## The leak bench's second window (run time, R-6)

- The leak bench's I-only window began 8 carrier cycles after the load. Read again from
  the previous landing's verification-run waveforms (leak at tt, ss_cold, ss_hot,
  ff_cold, tt sample 1), carrier_dbc with the window from 3, 4, 5, 6 and 8 cycles
  after the load: tt -78.56, -78.79, -78.81, -78.79, -78.76; ss_cold -79.20, -79.42,
  -79.42, -79.39, -79.35; ff_cold -77.83, -78.07, -78.10, -78.09, -78.08. From 4
  cycles (0.02-0.04 dB from 8): the leak deck ends at 51 ns (was 61).

## The top bench's run time: the co-simulation's analog-to-digital bridge (R-6)

- Seen: the top bench costs about 6 CPU-s a simulated ns (tt; the phase bench 4.5) and,
  as the last bench signoff starts (its rows follow those of pout, ripple, phase, leak
  and start in the locked limits), its ff_cold run (37 minutes in the previous landing's
  verification run) sets the end of the spec check. The first 80 ns of the top bench at
  tt (ngspice rusage, the previous verification run's netlist, scratch decks not kept):
  11,762 time points with 2,378 rejected, 3.84 Newton iterations a point, 401 s; the
  phase bench, same circuit, runs at its 10 ps cap with no rejected point (11,624 points
  for 116 ns).
- Cause, by elimination in the same 80 ns: without the reference modulator 11,758
  points, 2,400 rejected (not the cause); with the digital-to-analog bridge's outputs
  unloaded 11,695 / 2,370; with the bridge thresholds 0.5 / 1.3 V and 10 ps delays
  11,742 / 2,393; with only the analog-to-digital bridge on CKR and EN (no d_cosim, no
  digital-to-analog bridge, static words) 11,685 / 2,369; with none of the three
  (static words from 0 V sources) 8,026 points, none rejected, 195 s. The
  analog-to-digital bridge alone costs the extra points. Then (same 80 ns, after the
  verification run): the bridge on CKR alone, on EN alone (one edge, at 2 ns), and on a
  0 V source (no edge at all) each gave the very same 11,685 points with 2,369
  rejected. So it is not the bridge's events: any event-driven XSPICE instance in the
  deck changes ngspice's time-step control for the whole analog circuit.
- Not changed in this landing (found after the other run-time levers were set); the
  lever for the next one, to be measured on the top bench's figures: about half of the
  top bench's CPU at each corner. What to try: the ngspice options and settings that
  bear on the event-driven and analog time steps together, then, if none serves, where
  the encoder's d_cosim can sit so that the transistor circuit's steps are not cut
  (the architecture asks the top bench for the encoder by d_cosim).

## thin_oxide at ff_cold: three recorded attempts (sgen's third, fourth and fifth cuts)

The row is the project's own (limit 1.98 V across any probed 1.8 V device at full code);
its figure covers the array's switches, sgen's line drivers, clkbuf's output stage and,
since the third cut's landing, sgen's flip-flops' slave and output nodes and its seed
gate's output. At ff_cold VDD and VDDC are 1.98 V, the limit itself.
- Attempt 1, third cut (integrated last landing): drivers, sign gates and selects on
  VDDL under VDDC, flip-flops on VDDF. Array, drivers and clkbuf's output stage at most
  1.970 V; the flip-flops' slave nodes 2.159 V (bench pout, ff_cold, verification run).
- Attempt 2, fourth cut (run folder sgen5, block bench only): keepers without floating
  stack nodes, selects from one inverter, VDDF bleed. Slave nodes still 2.159 V; worst
  sgen device 2.242 V (sgen_nodes, ff_cold).
- Attempt 3, fifth cut (run folder sgen6; merged, then taken out again before this
  landing's verification run, see below): the seed flip-flop FT removed, the
  line flip-flops' chain output Q apart from R; slave-node trials (dummies on a
  gated CK, stronger keepers and master inverters, keeper on CK, an ordered clock that
  slows CKB) reached 1.99-2.05 V in a scratch deck at ff_cold and each broke the chain
  at ss_cold; none kept. Whole circuit: 2.128 V at S3 (bench pout, ff_cold, signoff
  sim in the run folder), and a line driver's gate at 2.02 V while its axis is not
  loaded (the sign gate's wider nMOS couples R's rise into it).
- Analysis: as CK falls, CKB turns the slave gate's 8.4 um pMOS off; its channel charge
  and overlap lift a high slave node about 0.19 V over VDDF before the keeper holds it.
  Any node of sgen that sits at VDDC, or a local supply that draws too little to drop
  under it, is at the limit before any kick; a uniform VDDF drop buys little (the
  flip-flops draw 1.41 mA at ff_cold and 1.08-1.15 mA at ss, so 80 mV at ff_cold costs
  about 60 mV at the slow corners, where the setup margin at VDDC 1.59 V is 60 ps).
  The three attempts show the row out of reach for this flip-flop style, not for every
  style: the next cut needs a flip-flop whose stored node is not passed through a gate
  that a fast clock edge turns off, or a clock delay that tracks the corner. The row
  stays pending, printed with its figure.
- The fifth cut not integrated: `make sgen-crossings` on it (block bench, schematic)
  found no line pulse at all at ff_hot_lv (ff, 85 C, VDDC and VDD 1.62 V): the I
  words never load, the Q words load but neither axis's lines pulse, while CK, the
  phases and the flip-flops' master nodes run. Its flip-flop bench there gave a hold
  margin of 12.8 ps. The third cut ran at that crossing (previous landing). With the
  fifth cut the whole circuit had read, before this was found: iq_phase 89.653 deg at
  ss_hot, function -35.08 dB and swap_glitches 0 at ss_cold, divider_start 6 cycles and
  disabled current 25.3 uA at ss_cold (signoff sim, one corner each). Its pulse width
  (23.68-26.33 % over the six block-bench corners) and its stress figure stay on branch
  sgen6 for the next cut; the product keeps the third cut, whose width at ss_hot is
  22.55-23.50 % (open).

## The model bench (model/, command bench model)

What it sweeps where, and why (every figure from the bench's own decks run under
signoff's model header and start-up settings, extracted array, tt unless named; trial
decks in the run folder, not kept):
- The whole circuit, once: 8 frames, one agreement code a frame, words stepped 1.6 ns
  after each CKR rise (meas.post checks the launch window), run to 0.5 ns past the last
  frame's nominal end (163.5 ns; the first QN-slot pulse came at 15.37 ns at ff_cold to
  15.82 ns at ss_cold). It gives the eight codes' phasors and records sgen's four lines
  (one carrier cycle each, for each sign of its axis, averaged over cycles 1 to 7 of the
  frames with that sign) and the data lines' high level (VDDL's: 1.700 to 1.713 V at tt).
  About 600 CPU-s at tt, 657 s at ff_cold (about 40 s of it netlist expansion).
- The drawn array alone, twice (one axis swept, the other at zero): sgen's recorded
  lines replayed on the same carrier grid, data lines stepped in each axis's idle
  quarter as sgen steps them; -63 from rest for 10 cycles (the network's step response),
  one cycle each of -62..62, +63 for 2 cycles: 137 cycles, 108 to 126 CPU-s each.
- The model in Icarus behind the encoder RTL: the agreement codes, and the burst of
  1,024 symbols (about 12 s).
- A code-by-code whole-circuit sweep would be about 127 frames an axis.

Choices and what they cost in accuracy:
- Words from bench sources with 100 ps edges behind 1 kohm, not kit buffers: the kit
  cells cost 21 % more transient CPU and 14 s more set-up (40 ns trials, tt), and the
  carrier phasors of the two decks differ by at most 0.004 dB and 0.02 deg.
- sgen's lines as B-sources, pwl() of time modulo the carrier period (no breakpoints):
  the same recorded pulses from PWL voltage sources made 170,816 time points for 361 ns
  (2.1 ps a point: every PWL corner is a breakpoint, after which ngspice cuts its step
  to a tenth) and cost 538 s; the B-sources run at the 10 ps cap (9,871 points for 94
  ns, 0.37 s a ns) and read -0.04 dB and +0.11 deg against the breakpoint run.
- `.option bypass=1` in the array sweeps only: 28 % less CPU, phasors moved by at most
  0.006 dB and 0.025 deg (94 ns trial). In the whole circuit it moved them by up to
  -0.10 dB and -1.1 deg (72 ns trial): not used there.
- 10 ps step cap everywhere: the whole circuit at 15 and 20 ps read -0.07 dB, +0.1 deg
  and -0.14 dB, +0.1 deg against 10 ps (72 ns trials) for 28 and 36 % less CPU; the
  I sweep at 15 ps moved the table by -0.05 dB and up to 0.5 deg (5 units) for 38 % less.
- The bench's simulations inherit signoff's ngspice start-up settings (SPICE_USERINIT_DIR:
  numdgt, ngbehavior=hsa among them). Trials run without them put sgen's pulses 8.5 ps
  earlier at tt (1.3 deg) and an LSB code of the array alone 8 % lower; every figure here
  comes from runs with them, and scripts/model_record.py writes the same settings.

The output network's response (in the table, per corner): the array's step from rest
reaches 30 % of its final phasor in the first carrier cycle, 78 %, 96 %, 101 %, 101.3 %
(peak), and is within 0.05 % after 8 cycles (tt; the other corners alike). So it settles
far faster than a 6 ns first-order pole would (95 % after 8 cycles); the model's ideal
modulator keeps the interface's 6 ns pole, a table brings its corner's 10 taps (the
taps beyond held 0.02 % of the step in 12-cycle holds). The first tap is not the
largest (about 0.30 against 0.52), so the response has a zero outside the unit circle
(at 1.6): a causal inverse is unstable, and the sweep's codes are solved by least
squares over the whole sweep, anchored by the holds at both ends (condition 12 to 19;
without the end hold the system is singular).

Seen: the table against codes held 10 cycles in the array alone (tt): within 0.05 dB
and 0.3 deg from 8 units up; at 1, 3 and 5 units +0.66 dB / +6.2 deg, +0.04 dB / +1.7
deg, +0.02 dB / +0.75 deg; at -1, -3, -5: -0.14 / -3.1, -0.06 / +0.5, +0.01 / 0.0.
Cause, as far as these runs show: a cell that turns on or off, and a change of sign,
give transients of up to about 1 mV at the load (0.12 LSB) that decay over some 6 cycles; in the one-cycle ramp
the newest cell is always fresh, and near zero that is a large part of the code. A hold
of zero between the signs (8 cycles, its first 5 left out) did not help (the negative
side's last codes lose the cycles that solve them). Not changed: holding each small code
would cost about a third more sweep; the small codes' error is under the burst's
quantisation (0.29 LSB rms).

Seen: the two axes do not add at small codes, in the array alone with codes held
(tt): (1,1) reads -0.36 dB and +2.9 deg against (1,0) + (0,1), (5,3) -0.12 dB and
+1.35 deg, (-5,-3) -0.05 dB and +1.31 deg, (63,63) -0.02 dB and +0.17 deg, (21,-42)
0.00 dB and +0.04 deg: about 1 mV more than the sum whenever both axes carry small
codes. A table per code and axis cannot hold it; it sets the agreement at the small
codes (below). The agreement codes do not include (1,1), which would read about 3 deg.

Agreement and burst (the bench's figures, signoff sim one corner at a time; cpu_s under
the shared machine's load, two model runs and up to six other simulations at once):

| corner | agree_db | agree_deg | worst codes | evm_db | cpu_s |
|---|---|---|---|---|---|
| tt | 0.136 | 1.109 | (5,3) -0.14 dB; (-7,8) +1.11 deg | -40.09 | 842 |
| ss_hot | 0.149 | 1.053 | (-56,-57) -0.15 dB; (-7,8) +1.05 deg | -40.44 | 856 |
| ss_cold | 0.116 | 1.140 | (5,3) -0.12 dB, +1.14 deg | -40.38 | 747 |
| ff_cold | 0.146 | 1.351 | (8,-7) +0.15 dB; (-7,8) +1.35 deg | -39.10 | 898 |

The large codes read 0.05 (tt) to 0.15 dB (ss_hot) under the model: both axes on swing
the drains further than either alone, and the cascode compresses (most at ss_hot,
where VCAS stands above VDD). The small codes' phase (+0.9 to +1.4 deg) is the axes'
interaction above. The bench's cost sits at its 15 CPU-minute budget at ff_cold (898
s, and 914 s in an earlier run with 12-cycle holds); the whole circuit is about 70 %
of it, and the same deck's CPU moved by up to 7 % between runs with the machine's load.

The longer record (`make model-record`: scripts/model_record.py, tt, the same bench with
the 24 codes of model.bench.RECORD_CODES, every segment boundary on both axes and
signs; 1,941 CPU-s, run folder build/model_record/tt): from 8 units up on either axis
every code within 0.054 dB and 0.75 deg (code (7,-8) +0.75 deg, (-61,-2) -0.054 dB);
the two small codes (3,1) -0.10 dB / +1.39 deg and (-1,4) -0.26 dB / +2.80 deg, the
axes' interaction again; largest 0.257 dB and 2.80 deg; evm_db -40.15 dB from that
run's own tables.

The burst's scorer (tests/test_model.py, the model in Icarus): the ideal modulator reads
-43.05 dB (quantisation to the 7-bit codes and the 6 ns response; -50.9 dB unquantised
without the response); a modulator whose MSB cells weigh 7 units reads -39.61 dB, only
3.4 dB worse: after the best-fit gain, that error is a sawtooth of under one LSB, about
as large as the quantisation. The agreement codes see it much more (code 8 against 7: a
1.2 dB step).

The planted sgen fault (tests/faults/sgen_words_crossed.patch: IM2 crossed with IL2 at
the I word store), one model bench run at tt in a scratch copy: agree_db 0.141 -> 6.352
dB (code (5,3): 0.049 V read as 0.102 V), agree_deg 1.120 -> 20.28 deg; evm_db -40.08 ->
-40.08 dB (the tables come from the array alone, so the burst does not pass the word
store). It fails rows model_amplitude and model_phase; codes (8,-7) and (63,63) stay
within 0.11 dB and 0.65 deg, as a crossing at index 2 leaves them whole.

Icarus 13 (the machine's): a string parameter cannot be passed on from a parameter of
the module above (`m #(.TABLE(P))` with P a parameter: "Unable to bind variable"); a
literal or a macro serves, so tb_model.sv takes the table as `MODEL_TABLE.
