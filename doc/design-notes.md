# VETIQ design notes

Each design failure met and each recorded attempt at a missed limit: what was seen, its
cause, its fix (or that it is not fixed) and the run that shows it; trial logs stay in
the run folders. Contents: clkbuf; div4; sgen; array and comb; ripple row (attempts 1
to 3); benches and measurement; run time; thin_oxide at ff_cold; the logic's flow.

## clkbuf (first and second cuts)

- Bias loop too slow: with a 0.53 pF coupling MIM it crossed unity at 25 MHz at ss_cold,
  under the 27.12 MHz ripple (DR-5); its pole is the first inverter's gm charging that
  capacitor. Fix: 0.21 pF (first cut, 59 MHz); second cut 0.40 pF: 66.5 MHz and 90.8
  deg at ss_cold, 293 MHz and 89.3 deg at tt (block bench, schematic).
- No CK at ss_cold with VDDC at 1.60 V (first cut): the first inverter's two thresholds
  add up to nearly the supply, so it has almost no gain at 1.7 GHz. Fix (second cut):
  first inverter twice as wide (4/8 um): CK back at 1.60 V (block bench, schematic).
- CK's delay followed VDDC: -226 ps/V at tt (first cut); -190 ps/V at tt and -495 to
  -510 ps/V at ss_cold (second cut), against clkbuf's part of the ripple budget (<= 150
  ps/V at tt, <= 250 at ss_cold). Each CMOS stage's drive falls with VDDC (about -1.5 to
  -1.8 /V of its own delay at ss_cold); a current-defined front end needs a reference
  the block has no pin for; an NMOS stage with a resistor load (-213 ps/V at tt) and a
  three times wider first stage (-225 ps/V) were dropped. Third cut: ripple attempt 2.

## clkbuf fourth cut (run folder clkbuf4): the output stage on a supply under VDDC

- Seen (third cut, bench/blocks/clkbuf_supply.sp, schematic): CK rose about 62 mV over
  VDDC as its fall began, 2.0425 V at ff_cold, over the 1.98 V a 1.8 V device of div4
  and sgen may see. Cause: one node d drove both output gates; as d rose the 30 um
  pull-up, still in triode, pushed its gate-drain charge into CK before the 10 um
  pull-down conducted. Every stage of the buffer rings about 60 mV over its own supply
  at ff_cold as its input begins to rise.
- First try (run folder clkbuf2, not kept): the third stage split (gp 4/4 um to the
  pull-up, gn 4/2 um to the pull-down) and a compensating pMOS (4 x 0.4 um on CK, gate
  on c): CK 1.98005 V, but clkbuf's ripple share 227 ps/V at ss_cold (third cut 183).
- Fix (kept): the output stage on its own supply vo, VDDC through about 130 ohm into 204
  pF (about 60 mV drop at ff_cold); clkbuf2's split and compensating pMOS; vf on about
  160 ohm (was 65); first stage 8/16 um, second 4/8 um.
- Run (signoff sim, schematic): bench clkbuf at ss_cold 84.9 ps/V, 86.5 deg, start-up
  127.3 ns; ff_cold 29.1 ps/V; tt not run on this cut. clkbuf_supply at ff_cold: CK at
  most 1.919 V, 2.24 mW (budget 2.5). pout at ff_cold (extracted array): clkbuf's output
  devices at most 1.9726 V.
- Measurement trap: vf and vo settle from the operating point (26-33 ns), so the bench's
  ripple window from 60 ns read 6-8 ps/V low (101.0 against 108.7); it starts at 230 ns.

## clkbuf: no full CK from a 0.2 V input at ss_cold (not mended)

- Seen: no CK from 0.2 V at ss_cold in the first three cuts; fourth cut, bench clkbuf
  (signoff sim, schematic): CK from -0.015 to 1.251 V (swing 1.27 V). Cause: at ss and
  -40 C an inverter's two thresholds add up to nearly its supply: the first stage's
  gain at 1.7 GHz is 0.49 at ss_cold against 5.2 at tt (bench/blocks/clkbuf_gain.sp,
  third cut). CK swings fully from 0.25 V (scratch): the margin misses by under 2 dB.
  Not mended; the fourth cut's 8/16 um first stage swung fully in scratch runs only.

## div4

- No failure met (tt; ss_hot at 2.6 GHz; ff_cold divides). An EN edge that follows a CK
  edge by less than about 170 ps misses it, which costs one CK period at most.

## sgen (first cut)

- Fixed in the cut: keepers of L = 0.5 um lost the ratio fight (a clock-gate latch stuck
  at 0.57 V): clocked feedback; an L = 0.5 um bit-clock delay chain changed the data
  lines about 80 ps inside a new word's first pulse: L = 0.15 um inverters; line rise
  64.5 ps with a 56 um driver pMOS: 72 um, 53 ps at tt; a clear released near a CK edge
  gave a 549 ps pulse: the preset from EN, D gated until the synchronised enable.
- No word loaded at ss_cold (block bench, schematic): the decode path (about 0.3 ns)
  plus div4's delay left each window's end 76 ps before the sampling edge, inside the
  retiming flip-flop's setup. Decodes tried later still settled too late (an AOI33
  467-486 ps after CK, a NOR2 488 ps). Fix (second cut): no decode; a seed flip-flop
  samples P270 and a one-slot token runs through the four line flip-flops on CK.

## sgen second cut: failures met and fixed on the way (block bench, schematic)

- Setup about 220 ps at ss_cold: the master node rose through two pMOS in series. Fix:
  a transmission-gate master driven by a strong gate; the seed NOR2 sized like the R
  inverters (the first gave 28 ps of skew and 27.3 % pulses).
- A frame flip-flop kept its operating-point state through EN = 0: pulses of 704 to
  1,789 ps at ss_cold. Fix: EN = 0 sets C1 through its master.
- The sign select settled 124 ps inside the next R pulse at ss_cold. Fix: the sign
  latches open from the fall of the slave node S.
- A 20 ohm, 500 pF filter on the whole line path dropped VDDF 50 mV: line rise 79 ps at
  tt (limit 60). Fix: the filter on the flip-flops and AOI22s only, drivers on VDDC.
- The AOI22's pull-up tied one sign's output to 184 um of pMOS drains: that line rose
  40 to 47 ps later, 22.4 % pulses at ss_hot. Fix: two series pairs, R at the output.
- A larger seed output inverter alone left RS falling 0.6 ns after CK at ss_hot. Fix:
  its slave pass gate and master inverter sized with it (1.26/2.52 um).
- Kit bins: nfet_01v8 of 5 to 7 um total width (nf=2) stops the run at ff_cold ("Pclm
  is not positive"); a MOS capacitor of W=14,880 um has no bin. Fix: other widths; the
  capacitor as m=1984 devices of 6 x 5 um. ngspice: `tran` in .control takes no
  {parameter}, and a later `.param` overrides a `--set`: the deck sets no dv or rip.

## sgen: pulse width at the hot and cold corners (open in the product)

- Seen (make sgen-margins, schematic; budget 25 +/- 1.5 % of the carrier): second cut
  26.2-27.8 % at ss_cold; third cut (integrated) 22.55-23.50 % at ss_hot, 22.42-23.55
  at ss_hot_159, 25.47-26.58 at ss_cold_159; fourth cut 22.45-23.27 at ss_hot.
- Cause: the line's fall path (slave pMOS, sign gate's pMOS pair) slows at cold, its
  rise path (sign gate's 12 um nMOS pair into the 176 um driver) at hot: 61 ps (2.6 %)
  between ss_hot and ss_cold (scratch deck of the fourth cut); the window is 3 %. In
  the third cut, with the nMOS pairs turned round, the first pulse after a sign exchange
  was 1.4 % wider at ss_cold (an inner node charged from the output): pairs put back.
- Fix (fifth cut, run folder sgen6, not integrated): sign gate nMOS 28 um (was 12), R's
  pMOS 10.4 um (was 16), driver nMOS 32 um (was 36), and a chain output Q = !S in each
  line flip-flop (with R driving the chain its slower rise broke it at ss_cold_159).
  Widths tt / ss_hot / ss_cold / ff_cold 25.05-25.26 / 23.91-24.60 / 25.47-26.21 /
  25.44-25.51 %; margins only 0.17-0.41 %: inside a corner the pulses spread 0.7-1.0 %
  (the first pulse after a sign change and a word load; not worked on). Not
  integrated: no line pulse at ff_hot_lv (see thin_oxide at ff_cold).
- Also open: after EN falls at ss_cold_159 a line is still at 0.37 V (fourth cut) and
  0.63 V (fifth cut) at the bench's 1.5 ns mark.

## sgen: lines and driver gates over 1.98 V at ff_cold (second to fifth cuts)

- Seen (second cut, make sgen-margins at ff_cold, schematic): lines 2.027 V, data lines
  2.034 V, 2.053 to 2.060 V across a driver device. Causes: the driver's input rises
  while its pMOS still holds the line, and their gate-drain charge lifts it 43 to 75 mV
  (ss_cold); the sign gate's inactive R input lifts its held output (the driver's gate)
  85 mV over VDDF.
- Fix (third cut, integrated): drivers, sign gates and selects on VDDL (VDDC through 30
  ohm and 670 pF), with a bleed an axis that holds VDDL about 75 mV under VDDC from the
  start (about 1.1 mA at tt while the axis is not loaded, estimated from the values);
  the sign gates' pMOS pairs turned round; the select AND2s on VDDL too (on VDDC the
  output's swing kicked them to 2.10 V). Lines <= 1.969 V, data lines <= 1.968 V;
  pout at ff_cold (extracted array): line drivers at most 1.962 V.
- Crossed corners (outside CI; make cross, make sgen-crossings, schematic): every
  integrated block passes at ff_hot_lv, tt_rc_high, tt_rc_low, tt_vddc_lo and
  tt_vddc_hi but sgen's stress at tt_vddc_hi: 2.153 V (second cut), 1.984 V (third
  cut) across a driver device; listed under the row thin_oxide, not kept as a row.
  clkbuf with its 2 um filter channels (CR-3) again at the five crossings (make cross,
  this landing): passes at each, phase margin 86.3 to 92.7 deg, start-up 121.0 to
  136.0 ns, ripple share 28.0 to 58.8 ps/V, 0.2 V input swing 1.59 to 1.94 V.
- Left: 1.988 V across a driver device at a sign change (both selects high about 100
  ps, the output floats). Fix (fourth cut, not integrated): selects from one small
  inverter, a both-selects-low pull-up: 1.969 V. Fifth cut, not mended: 2.022 V while
  an axis is not loaded (R's rise couples through the 28 um nMOS).
- The same floating output at the operating point (third cut, EN = 0): ngspice put IPB
  at 0.9 V and the drivers drew about 7 mA from VDDL until the clock ran. Fix (fourth
  cut, not integrated): the both-selects-low pull-up: VDDL 1.896-1.911 V from the start.

## sgen: inner nodes over 1.98 V (R-8)

- Seen (third cut, ff_cold, schematic): slave node S 2.18 V, seed NOR2 output 2.15 V
  (block bench); make sgen-nodes (sgen alone, ideal CK, every device by its largest
  |Vgs|, |Vgd|, |Vds|): 612 of 660 devices over 1.98 V, worst 2.344 V.
- Causes: a clocked keeper's stack node floats and CK's edges lift it (the 2.344 V); the
  slave gate's 8.4 um pMOS lifts S; a node on VDDC, 1.98 V at ff_cold, has no room.
- Not fixed: the row's three attempts (fourth cut: no floating stack node, worst device
  2.242 V) are in "thin_oxide at ff_cold" below.

## Drawn array, first cut (layout/vetiq_array.py)

- DRC and LVS: LU.2 (586 markers, cascodes 17.9 um from the one tap row): a second tap
  row; met3.2 (0.4 um via2 pads on 0.36 um tracks): 0.36 um pads; two MIM nets
  unmatched (the VCAS arm 0.5 um short of the top plate): the arm overlaps it. Row B
  as row A turned 180 deg would short the clock drops (caught in planning): mirrored.
- `signoff extract` refused a stale `extracted` netlist (now `extracted = "$merged"`);
  pout probed hierarchical names in the flat extraction (now flat ones); array_leak's
  window ended 1 fs past its last point (now run to 76 ns).
- Seen (pout at tt, extracted array): thin_oxide 1.966 V against 1.848 V on the
  schematic; data line IL0 pushed to 2.07 V by the Q lines beside it (16 to 18 fF
  each). Fix: every data track between two VSS shields: 1.843 V, IL0 at most 1.811 V.
- Run cost (R-5): array_leak at tt took 226 s on Magic's 1,112 transistors; merged by
  scripts/merge_fingers.py (168): 39 s, -78.75 against -79.39 dBc. Open: the trim code
  T = 1000 was chosen on the schematic (150 fF of wiring a drain estimated, 508 drawn);
  a trim search on the drawn array comes with the model.

## array, comb and the bench's balun and bias

- Comb switch overstress (DR-10): nfet_01v8 switches put more than 1.98 V across a gate
  at ff_cold. Fix: nfet_g5v0d10v5 switches, the off node at VDD through 250 kohm.
- VCAS fell 60 mV after a zero-to-full step with 20 pF (the cascodes' channel charge).
  Fix: about 200 pF (bench element), a 6 mV step; a low-impedance source, still open.
- Balun: tuning only the leakage reactance left the drains about 31 ohm at 2.5 dB loss;
  the whole secondary resonated: 93.7 ohm at 1.95 dB (block bench).

## Ripple row, attempt 1 of 3 (first cut)

- Seen (bench ripple, tt, schematic, integration run): -29.57 dBc (limit -30, budget
  -38). The first circuit: -30.10 tt, -9.4 ss_hot, -5.7 ss_cold, -38.7 ff_cold (no
  working sgen at the slow corners). Cause: clkbuf 227 ps/V at tt and sgen about 550
  ps/V, against 200 ps/V for the whole path (DR-5).

## Ripple row, attempt 2 of 3 (clkbuf third cut, sgen second cut)

- Changes: clkbuf's first three stages on a local supply vf, VDDC through about 65 ohm
  (two res_high_po 5.73 x 1 um) into 204 pF of MOS gate (26,000 um2); sgen's flip-flops
  and AOI22s on VDDF. At 27.12 MHz at ss_cold: clkbuf 183 ps/V (bench clkbuf, signoff
  sim, schematic; 79 at tt), sgen 461 / 448 ps/V (make sgen-margins); budget 550 in all.
- Run (bench ripple, sign-off run, extracted array): -35.75 dBc tt, -30.68 ss_hot,
  -29.29 ss_cold, -40.58 ff_cold: not met at ss_cold.
- Measurement trap: a DC step of VDDC cannot see a supply filter; bench/clkbuf.sp and
  scripts/slopes.py measure the delay's 27.12 MHz component under a 30 mV sine.

## Ripple row, attempt 3 of 3 (sgen third cut, clkbuf fourth cut)

- Run (bench ripple, signoff sim, extracted array): -36.52 dBc at ss_cold, -39.41 at
  ss_hot: met (all four corners: README's results table); at ss_cold sgen 263 / 272
  ps/V, clkbuf 84.9 ps/V. On the way sgen's R edges moved 176/162 ps/V though VDDF
  carried 5 mV of the 20 mV tone: CK drove the slave gate from VDDC; now a local CKBB.
- Measurement trap: the window (27 to 101 ns) lay inside the local supplies' settling:
  the same ss_cold run read -39.41 dBc there and -36.52 with a window ending at 201 ns.

## The top bench's EVM scoring (second review case 1; R-1, RP-3)

- Seen (bench scoring, ideal modulator, tt, integration run): -20.3 dB against a -26 dB
  limit with no error at all: the balun and tuned primary remember a symbol. First fix:
  scoring against the network's fitted response (9 taps: -56.8 dB).
- Seen then (synthetic phasors through meas/evm.py): a response fitted on the circuit
  itself absorbed its errors (a dead Q axis read -301 dB). Fix: a reference modulator in
  the same deck, each cycle scored against it with one complex gain. Run: pytest cases
  (dead axis, 1 dB and 3 deg, a sign one cycle late); bench scoring at tt -103.7 dB.

## d_cosim with Icarus voided runs under sign-off

- Seen (bench scoring, signoff sim, tt): "Error: time reversal ... in Icarus Shim VPI!",
  and the run voided. Cause: the Icarus shim reports ngspice's few-femtosecond step
  backs as errors; with KLU alone the deck also stopped near 150 ns. Fix: the logic as
  a Verilator model (vlnggen), whole 1 ps ticks; the scoring deck keeps Sparse 1.3.
  Superseded since: no co-simulation is left in any deck (the top bench's run time,
  below); the logic runs in Icarus before the analog run.

## The top bench's frame offset (sgen second cut)

- Seen (bench top, tt, extracted array): evm_db -20.48; no whole-cycle offset did
  better than -20.5 dB.
  Cause: sgen loads Q in IP's quarter and I in QN's; the reference's I changed one
  quarter earlier. Fix: the reference loads the same way, frame 0 at the circuit's
  QN-slot edge nearest CKR's launching edge + 5.4 cycles: -37.30 dB (same run).

## The reference modulator stops the top bench at ss_cold and ff_cold

- Seen (sign-off run): bench top stops at 7.27957 ns at ss_cold and ff_cold, "time step
  too small", at the reference's repeated PULSE breakpoint (the reference alone stops
  there too under KLU at tt), a 1e-23 s step KLU cannot take. Fix: B-source pulses
  (tanh of a cosine, about 30 ps edges). Run: bench top at ss_cold (signoff sim,
  extracted array): -34.23 dB, swap_glitches 0. Cost: scoring -79.24 dB at tt (was
  -103.7), the two pulse shapes' harmonics; kept.

## swap_glitches read sign changes as glitches

- Seen (bench top, tt, schematic): swap_glitches 25 with every pulse 562-591 ps wide.
  Cause: a sign change moves an axis's pulses half a cycle. Fix (meas/pulses.py): an
  axis's two lines together carry one pulse each half cycle: 0 on the same run.

## Mismatch sample 8 stops at 6.1 ns (phase and leak, tt)

- Seen (sign-off run, schematic): the eighth sample at tt of the phase and leak benches
  stops at 6.1 ns, "time step too small", with Sparse 1.3 too. Gear or damped
  trapezoidal integration gets past it (which points at trapezoidal ringing). Fix:
  [spice] options = "klu xmu=0.4". Run: bench leak at tt, 8 samples (signoff sim,
  extracted array): all nine reach the end, -79.00 dBc nominal.

## sgen's block benches read wrong figures

- The Q strobes were checked against the I words (no Q word saved): now qw0 and qw7
  (not run again in that landing). A line's delay taken from the last CK edge read 33
  ps for 584 ps at ss_hot: now from the last CK edge at least 150 ps before it.
- The setup sweep counted a step where R already held its value as a failure (225
  against 185 ps at ss_cold): now skipped; the hold sweep (to 160 ps) showed no hold
  time at ss_cold_159: now to 400 ps. Lost runs: saves of nodes that do not exist (now
  checked against a raw file); killing a queue runner killed its ngspice runs (setsid).

## Whole-circuit benches too slow to run (first integration)

- Seen: the first pout run (tt, schematic) had not finished 125 ns in 15 minutes.
  Fix: KLU, MSB cells as one eight-finger device (756 array devices become 168), kit
  buffers for the words, a 10 ps step, benches cut to their windows.

## Run-time levers measured on the phase bench (R-6)

- Windows: 4-cycle phase windows read 90.28 deg against 90.97 (tt, schematic, by hand):
  the phase moves for about 6 cycles after a load, so they start 8 cycles after it. The
  leak bench's from 4 cycles reads within 0.02-0.04 dB of 8: deck 51 ns (was 61).
- Steps (phase, tt, schematic, 79 ns, by hand): 10 ps cap 90.697 deg in 397 s, 5 ps
  90.662 in 682 s, 20 ps 90.893 in 299 s, Gear 90.882 in 414 s, bypass=1 90.681 in 380
  s; top bench (tt, extracted array) at 20 ps -37.21 dB in 1,875 s against -37.30 in
  2,081 s. The 10 ps trapezoidal step stays on every bench.

## The clock path started at its running level (run time, R-6)

- Seen (bench ripple at ss_cold): the carrier's phase drifts 3.46 deg over the first
  37 ns block, then 0.72, 0.19, 0.04: from the operating point clkbuf's vf and vo
  start away from their running level and settle with 26 to 33 ns.
- Fix (bench/clock_running.spice, phase and ripple benches): `.ic` starts vf at 0.962
  VDDC and vo at 0.968 VDDC, as where the clock runs before EN. Run (signoff sim,
  extracted array, 153 ns deck): phase 89.659 deg at tt, 89.784 at ss_cold; the deck
  then cut to 116 ns, and ripple to 150 ns.
- Open: with static words the carrier steps 0.3-0.45 deg every 12 cycles, unexplained;
  sgen's bleeds hold VDDL 138 mV under its running level at ff_cold (too much current).

## The clkbuf bench's run time (R-6)

- Seen: 1,788 s at ff_cold against 375 s at tt: the loop-gain copy ran in every
  transient (held at its trip point slower still). Fix: its supply at 0 V after the
  .ac. Run (signoff sim, ff_cold): 330 s, ck_ripple_ps_per_v 28.61 (28.62).
- Then: of its three transients only the start-up one serves a row (clkbuf_startup);
  the 27.12 MHz ripple transient (272 ns) and the 0.2 V input margin (110 ns at 5 ps)
  were about three quarters of its CPU. They are a block bench now
  (bench/blocks/clkbuf_margin.sp, make clkbuf-margin, also run by make cross).

## sgen's local supplies started at their running level (run time, R-6)

- Seen: the phase bench stepped after CKR's fifth rise (116 ns) because sgen's VDDF and
  VDDL settle for about 60 ns after EN (time constants about 20 ns); in use they settle
  in the first tens of ns of a transmission, and the bench's figure is a steady state.
- Levels (bench phase, 116 ns deck, VDDF and VDDL saved, signoff sim, extracted array):
  VDDF 0.984 to 0.988 of VDDC at the four corners, VDDL 0.943 (ss_hot), 0.951
  (ss_cold), 0.952 (tt), 0.959 (ff_cold), over a carrier cycle 60 to 74 ns after EN.
- Fix: bench/sgen_running.spice starts VDDF at 0.986 VDDC and VDDL at 0.952, 0.959 or
  0.947 of VDDC at 1.8, 1.98 or 1.62 V; bench phase steps after CKR's third rise and
  ends at 77.5 ns. Run (same netlist, both decks, signoff sim): iq_phase 89.601 against
  89.640 deg (tt), 89.693 / 89.731 (ss_cold), 89.666 / 89.816 (ss_hot), 89.650 /
  89.652 (ff_cold): at most 0.150 deg, in about 5.5 minutes a run against 9.
- The ripple bench too, its window ending at 120 ns (was 150): -43.36 against -43.53
  dBc (tt), -36.28 against -36.53 (ss_cold), 0.17 and 0.25 dB toward the limit (same
  netlist, both decks, signoff sim). The window's position alone moves this figure by
  up to 0.5 dB (-43.20 to -43.75 dBc at tt in the previous landing's run), so the
  lever's own share can't be told apart from it; 20 % less CPU a run.

## The power bench's run time: bypass (R-6)

- Seen: bench pout costs about 9 CPU-s a simulated ns (the top bench about 4 at the
  same step): the encoder's kit-cell netlist has about as many transistors as the
  analog core, and sits still between CKR edges.
- Fix: `.option bypass=1` in bench/pout.sp. Run (tt, signoff sim, both decks, the same
  netlist): pout_dbm 6.897 against 6.889 dBm, pdc_mw 47.269 against 47.371 (VDDC
  9.558 against 9.705 mW: 1.5 %), thin_oxide_max_v 2.3491 V both, 732 s against 897.
  The row supply_power's margin (70 mW) is about 23 mW.
- Seen after (verification run with bypass against a signoff sim of the deck without
  it, ff_cold, the same netlist otherwise): pout_dbm 7.43 against 7.553 dBm, pdc_mw
  59.03 against 56.98, VDDC 14.609 against 12.09 mW (+21 %). Cause: bypass skips
  devices whose terminals moved less than its tolerance, and the clock path's fast
  edges at ff_cold are where that costs charge. The rows hold (pout is read 0.12 dB
  low; supply_power is judged at tt, 0.2 %), but the supply split at ff_cold is wrong
  in this bench. Open: without bypass the pout runs cost about 12 CPU-minutes more,
  which CI's 60 minutes (58.6 in the verification run) does not hold today; the
  datasheet takes the split at tt and ff_cold from the runs without it.
- Seen later (the report "Datasheet section 6: the slow corners' VDDC figures come
  from a bench that misreads them"; its runs, made outside the project's benches, of
  the whole circuit at full code with the extracted array): at ss_hot a full-code deck
  read VDDC 5.52 mW with bypass and 7.22 mW without it (VDD 29.8 against 29.3 mW),
  7.63 mW over the full-code frames of a code sequence; ss_cold 7.18 mW over those
  frames, against the datasheet's 5.33 and 5.37 mW from the power bench. Cause: bypass, as
  at ff_cold, here reading VDDC low; no bench of the project read VDDC at the slow
  corners without it, so nothing caught it. Fix: the datasheet gives no VDDC figure or
  total at ss_hot and ss_cold; the README and the power bench's comment say so. No run of
  the project's own was made for it.

## Step caps of the phase and start benches (R-6)

- Seen: CI's whole run with the model bench added came to about 66 minutes in the
  estimate from this landing's single runs, over the 60 allowed.
- Fix and run (tt, signoff sim, the same decks at two caps): bench phase at 15 ps,
  iq_phase 89.610 against 89.601 deg at 10 ps, 235 s against 311; bench start at 20
  ps, cycles 5 at each of the four EN timings both ways, disabled currents within
  0.2 % (VDDC 3,827.5 against 3,819.2 uA), 222 s. The ripple and leak benches keep
  10 ps (a sideband at -36 dBc and a carrier near the microvolt).

## The top bench's run time: the co-simulation's analog-to-digital bridge (R-6)

- Seen: about 6 CPU-s a simulated ns at tt; first 80 ns (ngspice rusage, scratch decks
  of the verification run's netlist): 11,762 time points, 2,378 rejected, 401 s;
  without any XSPICE instance 8,026, none rejected, 195 s. Cause: any event-driven
  XSPICE instance (even a bridge on a 0 V source) changes the time-step control. Taken
  before: the burst cut from 8 symbols to 6 (296 ns).
- Fix: the top and scoring benches are command benches (scripts/top_bench.py). The
  logic (baseband source and encoder RTL, bench/top_words.sv) runs in Icarus first, with
  CKR rising where a short run of the same circuit (bench/top_clock.sp, 6 ns) puts its
  first rise (3.046 ns at tt), then one a frame; its launched words enter the deck as
  PWL sources. meas/post.py checks each word change against the top run's own CKR.
- Run (signoff sim, tt, extracted array, 10 ps cap): 29,755 time points, 4 rejected,
  1,224 s of transient, the whole command 1,278 s on a machine shared with other runs
  (the previous landing's verification run: 1,629 s). Against the co-simulation, on
  its own sequence and launch delay (772 ps): evm_db -36.47 against -36.46 dB, no swap
  glitch (scratch worktree; clkbuf already with the 2 um filter channels).
- Step cap (same deck, this landing's sequence and launch delay, tt): 20 ps gives
  evm_db -33.17 against -33.05 dB at 10 ps, 0.12 dB, no swap glitch either way, in
  775 s of transient against 1,221 (16,704 points, 1,062 rejected). The top bench
  runs at 20 ps; the figure's margin to the -26 dB limit is about 7 dB. Verification
  run of this landing: 809 to 1,235 s a run at the four corners (the previous
  landing's 1,249 to 2,119), evm_db -31.44 to -33.21 dB.

## Repairs after the review of the corners landing (CR-1 to CR-5)

- CR-1, thin_oxide's probes. Seen (review): at ff_cold div4's inner nodes reached 2.22
  V, none probed. Fix: meas/stress.py flattens the deck as run (run.sp and its
  includes) to every nfet_01v8 and pfet_01v8 (and their lvt and hvt kinds) and takes
  the largest voltage between any two of their terminals from a rawfile of every
  node. Run (bench pout, ff_cold, signoff sim, extracted array; 2,198 devices):
  2.4456 V in the encoder's kit cells (an or3_1's pMOS stack node at 2.449 V on VDDD
  1.98 V as its inputs switch at a CKR edge), sgen 2.365 V (a line flip-flop's keeper
  node, 6.3 ns after EN), div4 2.287 V (a TSPC node of the CKR divider), the bench's
  EN buffer cell 2.037 V, clkbuf 1.970 V, the array 1.951 V. Not fixed: pending, no
  new cut of sgen or div4 until the specification is built.
- CR-2, the MSB:LSB weight. Seen (review): the top bench's codes were all 9 n. Fix:
  twelve codes a frame each, 64-QAM points and codes of unequal MSB and LSB counts on
  both sides of 7|8 and 56|57 (scripts/make_symbols.py). Run: pytest, a modulator with
  MSB cells of 7 units reads -38.8 dB against -312.8 for the ideal one through the same
  synthetic network; bench top at tt (signoff sim, 10 ps): -33.05 dB against -36.47
  on the 9 n sequence. The settled carrier of the small codes (7 + 8j, -8 - 7j, -1 +
  15j) reads 3 to 5 % over the ideal against the full-scale ones (0.6 % under): the
  array compresses the large codes a little, which the 9 n sequence could not show.
  A listed miss came with it: the synthetic network's 2 % image term at each step
  reads -37.4 dB on an ideal modulator at another complex gain (pytest case kept,
  marked, in signoff/pending).
- CR-3, clkbuf's filter capacitors. Seen (review): 20 um channels, ideal in the kit's
  quasi-static model at 1.7 GHz. Fix: ten 98 x 2 um devices (ten fingers) for each of
  the 26 capacitors, 15.68 pF against 15.70 each (.ac at 1.75 V, tt, ss, ff within
  0.3 %). Run (bench phase, 116 ns deck, signoff sim): iq_phase 89.640 (tt), 89.731
  (ss_cold), 89.816 (ss_hot), 89.652 deg (ff_cold), against 89.64, 89.73, 89.82 and
  89.65 in the previous landing's verification run; clkbuf at tt: phase margin 86.70
  deg, start-up 128.48 ns; make cross: clkbuf passes at the five crossings.
- CR-4, sgen's pulse width: not touched in this landing (no new cut of sgen until the
  specification is built).
- CR-5, EN = 0. Fix: bench start prints each supply's current from 10 to 20 ns after
  EN falls (30 to 40 ns of the run) after running at full code. Run (signoff sim,
  tt): VDD 29.4 uA, VDDC 3,819 uA (sgen's two bleeds and clkbuf, which keeps
  running), VDDD 0.002 uA, the bias's reference 182 uA. Not a power-down yet.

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

## The logic's flow (stock sky130hd OpenROAD flow, bench flow)

Runs: `make rtl` on a clean clone of branch flow (run folder flow/fresh; routed
layout, OpenRCX extraction with sky130A's max rules at ss_100C_1v60 and min at
ff_n40C_1v95, 5 % derate), and the first trial (run folder flow/t1).
- Port buffers were delay cells. Seen (flow/t1): the flow's buffer_ports put
  sky130_fd_sc_hd__clkdlybuf4s15_1 on all 45 ports; the latest word left 2.49 ns after
  CKR's rise at the slow corner, 1.07 ns of it in that buffer. Cause: buffer_ports,
  left to choose, takes that cell on sky130hd. Fix (flow/config.mk): BUFFER_PORTS_ARGS
  = -buffer_cell sky130_fd_sc_hd__buf_4: latest word 1.811 ns (flow/fresh): clock tree
  0.60, clock-to-Q 0.81, buf_4 into 70 fF 0.40 ns.
- False DRC markers after extraction. Seen (flow/t1): drt::check_drc on the final
  database, run after two extract_parasitics in the same openroad session, gave 121
  markers (60 shorts, 35 minimum area, 24 spacing, 2 NS metal); the same check on the
  same database in a session of its own gave 0, as did the router's own report. Cause:
  the extraction changes what the checker reads (tool; not looked into further). Fix
  (flow/flow.sh): the DRC and antenna checks run before the extraction.
- The launch delay that the top and scoring benches use moved from 772 ps (Yosys's
  netlist, ideal clock, 10 fF, no derate) to 1,811 ps (routed netlist as above, 70 fF
  for sgen's input and 300 um of wire). The words land 0.56 ns (fast corner, earliest)
  to 1.81 ns (slow corner, latest) after CKR's rise at the pin, inside the three
  carrier cycles (6.914 ns) that the output delay allows.

## The model bench (model/, command bench model)

Runs: the bench's own decks under signoff's model header and start-up settings,
extracted array, signoff sim one corner at a time unless named; trial decks stayed in
the run folder.
- What is swept where: the whole circuit once (8 frames, one agreement code a frame,
  163.5 ns, about 600 CPU-s at tt), which also records sgen's four lines and the data
  lines' level; the drawn array alone twice (one axis, the other at zero), sgen's lines
  replayed, each code of -62..62 for one carrier cycle between a 10-cycle step from rest
  and a 2-cycle end hold (137 cycles, 108 to 126 CPU-s each); the model in Icarus behind
  the encoder RTL (the agreement codes and a 1,024-symbol burst, about 12 s). A
  code-by-code whole-circuit sweep would be about 127 frames an axis.
- PWL sources of the recorded lines made every corner a breakpoint (170,816 points for
  361 ns, 538 s). Fix: B-sources of time modulo the carrier period, at the 10 ps cap
  (0.37 s a ns), -0.04 dB and +0.11 deg from the breakpoint run.
- Step cap and bypass: the whole circuit at 15 or 20 ps read -0.07 or -0.14 dB from
  10 ps, bypass -0.10 dB and -1.1 deg: neither taken there; bypass in the array sweeps
  only (28 % less CPU, at most 0.006 dB and 0.025 deg).
- The output network's step from rest reaches 30 %, 78 %, 96 %, 101 % of its final
  phasor in the first four cycles and is within 0.05 % after 8 (tt); its first tap is
  not the largest, so a causal inverse is unstable: the sweep's codes are solved by
  least squares through the measured response, anchored by both holds (condition 12
  to 19).
- Seen: at 1, 3 and 5 units the one-cycle table reads +0.66 dB / +6.2 deg, +0.04 /
  +1.7, +0.02 / +0.75 against codes held 10 cycles (array alone, tt). Cause: a cell's
  turn-on transient (up to about 1 mV at the load) decays over some 6 cycles. Not
  fixed (a third more sweep); under the burst's quantisation (0.29 LSB rms).
- Seen: the axes do not add at small codes (array alone, held, tt): (1,1) reads -0.36
  dB and +2.9 deg against (1,0) + (0,1), (5,3) -0.12 dB and +1.35 deg, (63,63) -0.02 dB
  and +0.17 deg. A table per code and axis cannot hold it; it sets agree_deg (+0.9 to
  +1.4 deg at the small agreement codes). The large codes read 0.05 (tt) to 0.15 dB
  (ss_hot) under the model: both axes on swing the drains further, and the cascode
  compresses.
- Seen: trials without signoff's ngspice start-up settings (numdgt, ngbehavior=hsa)
  put sgen's pulses 8.5 ps earlier at tt and an LSB code 8 % lower. Every figure here
  has them; scripts/model_record.py writes them; scripts/blockbench.py does not (open).
- Figures (agree_db, agree_deg, evm_db, cpu_s): tt 0.136, 1.109, -40.09, 842; ss_hot
  0.149, 1.053, -40.44, 856; ss_cold 0.116, 1.140, -40.38, 747; ff_cold 0.146, 1.351,
  -39.10, 898 (at the bench's 15 CPU-minute budget). Longer record (make model-record,
  24 codes, tt, 1,941 CPU-s): from 8 units up within 0.054 dB and 0.75 deg; (-1,4)
  -0.26 dB and +2.80 deg.
- The burst's scorer (tests/test_model.py): the ideal model reads -43.05 dB (7-bit
  quantisation and the 6 ns response), one whose MSB cells weigh 7 units -39.61 dB,
  only 3.4 dB worse; the agreement codes see it far more (code 8 against 7: 1.2 dB).
- The planted sgen fault (IM2 crossed with IL2), one model bench run at tt: agree_db
  0.141 -> 6.352 dB, agree_deg 1.120 -> 20.28 deg, evm_db unmoved (the tables come
  from the array alone). The top bench sees it too, cheaper: evm_db -21.56 dB against
  -33.05 (tt, signoff sim), so the [[fault]] fails function_tt.
- Icarus 13 cannot pass a string parameter on from a parameter of the module above
  (`m #(.TABLE(P))`: "Unable to bind variable"); tb_model.sv takes the table as a macro.
