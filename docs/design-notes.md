# VETIQ design notes

Each design failure met, with its cause and fix, and each recorded attempt at a missed
limit. Figures name the run that made them (bench, corner, schematic or extracted).

## Whole-circuit benches too slow to run (lead, first integration)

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

## Second review, case 1: the EVM scoring read the output network as error (lead)

- Seen (bench scoring, ideal modulator behind the comb, balun and 50 ohms, ngspice,
  tt, lead's run folder): each carrier cycle scored against the codes, first cycle
  after a load left out: -20.3 dB, worse than the -26 dB limit with no error at all.
- Cause: the balun and tuned primary remember a symbol for several carrier cycles.
- Fix (meas/evm.py, meas/post.py): score every cycle, the first included, against the
  codes passed through the network's linear response, fitted from six single-frame
  steps before the burst (9-tap complex FIR with an image term). A 5-tap fit left
  -30.7 dB (the response has a longer tail); 9 taps, two ahead: -56.8 dB.

## d_cosim with Icarus voided runs under sign-off (lead)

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

- Seen (bench ripple, tt, schematic, lead's integration run): sideband -29.57 dBc
  (limit -30 dBc, budget -38). From the per-cycle carrier phasors of the same run:
  phase modulation 23.2 ps peak for 30 mV (773 ps/V, -30.0 dBc alone), amplitude
  modulation 0.67 % (-49.5 dBc).
- Cause: the timing of the pulse edges follows VDDC through clkbuf (227 ps/V at tt,
  its block bench; budget 50 ps/V) and sgen's retiming flip-flop and three drivers
  (about 550 ps/V, the rest; CK to line 289 ps at tt). The plan's budget (DR-5) was
  200 ps/V for the whole path.
- Next: clkbuf and sgen reworked for lower delay sensitivity (second cuts).
