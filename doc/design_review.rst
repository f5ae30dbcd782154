VETIQ review table
==================

Every finding of the project's design reviews (VETIQ design reviews: the review of
the plan, DR-1 to DR-11; the second review of the plan, case 1; the review of the
first circuit, R-1 to R-9; the review of the revised plan, RP-1 to RP-5), what
answers it in the design, the test or run that keeps it, and its state: what has
been run, at which corner, on which netlist, with what result. A row whose run has
not been made says so.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 6 20 28 20 26

   * - id
     - finding (short)
     - what answers it
     - test or run
     - state
   * - DR-1
     - data reached the switches at a corner-dependent time
     - sgen takes each axis's word after CKR falls, in an idle quarter of that axis,
       sign and bits on the same pulse (architecture, Timing)
     - bench top (rows function_tt, function): every carrier cycle scored, the first
       after each load included; block bench sgen_timing (``make sgen-margins``)
     - see the README's results table (whole sign-off run)
   * - DR-2
     - asynchronous hand-off from logic to sgen
     - CKR made by div4 clocks the logic; launch delay of the synthesised netlist at
       the slow Liberty corner in the top and scoring benches
     - bench top at every corner; flow rows logic_setup, logic_hold
     - launch delay 772 ps (OpenSTA, ss_100C_1v60, synthesised netlist) in the top
       and scoring benches; top at every corner in the README's results table; the
       flow is the next issue's (pending)
   * - DR-3
     - clock coupling adds in the differential output
     - each clock line in a spine between the drain buses, shielded by VSS
     - bench array_leak (configuration vetiq_array) and bench leak, every corner and
       8 mismatch samples
     - extracted: each clock line couples 0.33 fF to RFP and 0.34 fF to RFN; leak
       -78.5 to -80.6 dBc at the four corners, samples 1-7 -79.1 to -79.3 dBc; sample 8
       gives no figure (pending)
   * - DR-4
     - sign swap races the AND gates
     - the sign exchange acts only in the axis's idle quarters
     - bench top, own row swap_glitches = 0, counted at VDDC / 2 and 0.3 VDDC
     - 0 at tt and ss_hot; no count at ss_cold and ff_cold, where the top bench stops
       (pending); no glitch in sgen's block bench at any corner or crossing
   * - DR-5
     - ripple phase modulation over budget
     - clkbuf's first stages and sgen's flip-flops on RC-filtered local supplies
     - bench ripple (row ripple); block bench slopes (``make slopes``)
     - -35.75 dBc tt, -30.68 ss_hot, -29.29 ss_cold (unmet, pending), -40.58 ff_cold;
       attempts in the design notes
   * - DR-6
     - fixed VCAS lets the current follow the corner
     - VCAS from the bench's replica bias (bench/bias.spice)
     - bench pout at every corner; block bench bias_dc (``make bias-dc``)
     - bias_dc: unit 0.333 to 0.367 mA over the four corners; pout +6.84 (ss_hot) to
       +7.90 dBm (ff_cold)
   * - DR-7
     - the output network could not give the budgeted power
     - balun with the whole secondary series-tuned (bench/balun.spice)
     - bench pout (rows pout, supply_power); block bench balun_ac (``make balun-ac``)
     - balun_ac: 93.7 ohm at the drains, 1.95 dB to the load; pout +7.50 dBm and
       49.3 mW at tt
   * - DR-8
     - disable left a pulse stuck high
     - EN = 0 forces the four pulses low and clears the words in sgen
     - bench start, own row disabled_current
     - see the results table
   * - DR-9
     - phase budget summed as RSS
     - quadrature from CK-retimed pulses, one CK period apart
     - bench phase (rows iq_phase, iq_phase_mismatch)
     - 89.49 to 89.69 deg at the four corners; samples 1-7 89.17 to 89.60 deg; sample
       8 gives no figure (pending)
   * - DR-10
     - trim switch overstress
     - comb switches are nfet_g5v0d10v5, off node held at VDD
     - bench pout, own row thin_oxide (array switches, sgen's line drivers, clkbuf's
       output stage)
     - comb switches are 5 V devices; thin_oxide 2.159 V at ff_cold at sgen's
       flip-flops' inner nodes (unmet, pending; see R-8)
   * - DR-11
     - CI time over budget
     - one code-stepped transient a bench and seed; decks cut to their windows
     - CI time and each bench's CPU, tallied in the README
     - see the README's run-time tally

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 20 28 20 26

   * - id
     - finding (short)
     - what answers it
     - test or run
     - state
   * - case 1
     - the function row's EVM scored the balun's settling
     - every carrier cycle scored against a reference modulator behind its own copy
       of the output network in the same deck (see R-1)
     - bench scoring, own row scoring_floor
     - scoring at tt: -79.24 dB in the sign-off run of this landing (-103.7 dB with
       PULSE-source references, earlier landing); the same deck with the I code one
       cycle late, by hand, earlier landing: -15.4 dB

Review of the first circuit
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 20 28 20 26

   * - id
     - finding (short)
     - what answers it
     - test or run
     - state
   * - R-1
     - the top bench's EVM could not see an I/Q error or a dead axis
     - reference modulator in the same deck (bench/reference.spice), one complex gain
     - pytest (tests/test_meas.py: dead axis, 1 dB and 3 deg, sign one cycle late
       worse than -26 dB; ideal better than -40 dB); rows function_tt, function,
       scoring_floor
     - the pytest cases pass; function_tt -36.46 dB; function -34.90 (ss_cold) to
       -36.70 dB (ss_hot) at the four corners; scoring_floor -78.70 to -79.85 dB (the
       reference's pulses are now smooth thresholds of a cosine, the scored modulator's
       are PULSE sources: design notes); sign-off run of this landing
   * - R-2
     - ripple fails at ss_cold even with sgen mended
     - clkbuf's first stages and sgen's flip-flops on RC-filtered local supplies
     - block bench slopes (``make slopes``); row ripple; attempts recorded in the
       design notes
     - attempt 3 (sgen third cut, its drivers and sign gates on VDDL; clkbuf fourth
       cut, its output stage on vo): -43.66 dBc tt, -39.40 ss_hot, -36.52 ss_cold,
       -47.76 ff_cold (met; sign-off run of this landing, window after the local
       supplies settle); at 27.12 MHz at ss_cold clkbuf 84.9 ps/V, sgen 263 / 272 ps/V
       (attempt 2: -29.29 dBc at ss_cold, 183 and 461 / 448 ps/V)
   * - R-3
     - sgen's retiming had no margin at nominal VDDC
     - sgen's second and third cuts: a seeded token chain of CK retiming flip-flops
       (no decode gate in the setup path), sign exchange behind them
     - block bench sgen_timing (``make sgen-margins``) at every corner and at VDDC
       1.59 V; the crossings VDDC 1.62 V under VDD 1.98 V and the reverse
     - third cut, make sgen-margins (schematic): setup 100 ps and hold 115 ps at
       ss_cold, setup 64 ps and selects 17 ps at ss_cold_159, hold 57 ps at ff_cold;
       data lines 110 ps or more from the pulses; pulse width 22.55-23.50 % at ss_hot
       and 22.42-23.55 % at ss_hot_159, 25.47-26.58 % at ss_cold_159 (open); every
       whole-circuit bench loads its words at every corner (sign-off run of this
       landing); crossings run on the third cut: tt_vddc_hi only. A fifth cut (run
       folder sgen6) met 25 +/- 1.5 % at the six block-bench corners but gave no line
       pulse at ff_hot_lv (make sgen-crossings); not integrated (design notes)
   * - R-4
     - swap_glitches counted at VDD / 2 only
     - pulses counted at VDDC / 2 and at 0.3 VDDC
     - pytest (a 0.85 V runt is counted); row swap_glitches
     - the pytest case passes; swap_glitches as DR-4
   * - R-5
     - the drawn array multiplies the simulated devices
     - the project's extraction merges each device's parallel fingers
       (scripts/merge_fingers.py)
     - CI time against 240 CPU-minutes
     - 1,112 extracted transistors merged into 168; array_leak 39 s against 226 s of
       CPU at tt; CI about 400 CPU-minutes (README)
   * - R-6
     - CI at 7,078 s of its 7,200 s limit
     - sgen at most 700 transistors with literal sizes; decks cut to their windows;
       levers measured (design notes, run-time levers)
     - CI time and each bench's CPU in the README
     - see the README's run-time tally; this landing: the clock path started at its
       running level in the phase and ripple benches, the clkbuf bench's loop-gain copy
       dead in its transients, the leak bench's window; the top bench's
       analog-to-digital bridge found to double its CPU (design notes; not mended yet)
   * - R-7
     - the phase bench printed a figure with no output
     - no figure unless both carriers are above -10 dBm and within 1 dB
     - pytest (a window of leakage only, and carriers 1.5 dB apart, give no figure)
     - the pytest cases pass
   * - R-8
     - thin_oxide left out sgen's line drivers
     - the figure includes the line drivers' devices (pMOS to VDDL), clkbuf's output
       stage (pMOS to vo) and, from this landing, sgen's flip-flops' slave and output
       nodes and its seed gate's output
     - row thin_oxide at every corner
     - 1.972 V tt, 1.793 ss_hot, 1.812 ss_cold, 2.159 V ff_cold (unmet, pending after
       three recorded attempts, sgen's third, fourth and fifth cuts; best 2.128 V, the
       fifth cut, not integrated): the flip-flops' slave nodes (a pass gate's pMOS lifts
       a high slave node as CK falls); the array, the line drivers and clkbuf's output
       stage at most 1.970 V at ff_cold (sign-off run of this landing)
   * - R-9
     - the documents could not be rerun
     - one documentation folder (doc/); block headers quote only figures of decks in
       the repository (bench/, bench/blocks/ with make targets); this one table
     - this table
     - done: headers of every block and bench element rewritten; block benches
       comb_ac, balun_ac, bias_dc, div4_start, clkbuf_supply, slopes, sgen_timing kept

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 20 28 20 26

   * - id
     - finding (short)
     - what answers it
     - test or run
     - state
   * - RP-1
     - the drawn MSB cells could not match the schematic
     - each MSB branch drawn as one eight-finger stack with shared inner nodes;
       dummies with every terminal on VSS
     - LVS of vetiq_array (configuration vetiq_array)
     - LVS match (netgen) of the drawn array; DRC zero in Magic and KLayout; planted
       fault (a spine via left out) caught by LVS
   * - RP-2
     - the run-time table could not be met and left items out
     - every item tallied from measured costs
     - CI time and the README's tally
     - see the README's run-time tally
   * - RP-3
     - scoring the settled cycles only passed a late sign
     - every cycle scored against the reference modulator
     - pytest (sign one cycle late); bench scoring by hand with a late load
     - as case 1 and R-1
   * - RP-4
     - the ripple remedies carried no numbers
     - remedies sized in the design notes (ripple attempts 2 and 3)
     - row ripple at every corner; block bench slopes
     - see the design notes
   * - RP-5
     - the planted faults missed "two in circuits"
     - the second circuit fault crosses an MSB and an LSB data line at sgen's word
       store and moves the model's figure
     - [[fault]] failing the model's agreement (spec:model_amplitude, spec:model_phase)
     - built: tests/faults/sgen_words_crossed.patch crosses IM2 with IL2 at the I word
       store; one model bench run at tt (extracted array) moves agree_db from 0.14 to
       6.35 dB and agree_deg from 1.1 to 20.3 deg (evm_db stays -40.08 dB: the tables come
       from the array alone, not through the word store); the [[fault]] entry is not in
       signoff/vetiq.toml yet

Review of the corners landing
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 20 28 20 26

   * - id
     - finding (short)
     - what answers it
     - test or run
     - state
   * - CR-1
     - thin_oxide's figure left out div4 and sgen's strobes
     - the figure over every terminal pair of every 1.8 V device of the deck as run:
       meas/stress.py flattens run.sp to the kit's devices and reads a rawfile of
       every node (bench/pout.sp ``save all``)
     - row thin_oxide at every corner; pytest (a known 2.10 V kick inside a
       subcircuit is found; a rawfile without the netlist's nodes and an undefined
       subcircuit give no figure)
     - @CR1@
   * - CR-2
     - no transistor bench could see the MSB:LSB weight
     - the top bench's twelve codes include unequal MSB and LSB counts on both sides
       of 7|8 and 56|57 (scripts/make_symbols.py); the model's eight agreement codes
       likewise; the planted sgen fault crosses IM2 with IL2 at the word store
     - pytest (a modulator whose MSB cells weigh 7 units reads at least 10 dB worse
       than the ideal one through the top bench's scoring); [[fault]]
       sgen_words_crossed failing spec:function_tt
     - @CR2@
   * - CR-3
     - clkbuf's filter capacitors were ideal at 1.7 GHz in the kit's model
     - each of clkbuf's 26 filter capacitors is ten 98 x 2 um devices (2 um channels),
       15.68 pF against 15.70 (.ac at tt, ss and ff within 0.3 %); the filters' gate
       area in the datasheet
     - rows ripple, thin_oxide and pout at every corner after the change; make cross
       (clkbuf at the five crossings)
     - @CR3@
   * - CR-4
     - sgen's third cut misses its own pulse-width budget
     - not answered in this landing: a cut of sgen waits until every part of the
       specification is built (the issue's order)
     - make sgen-margins at every corner and at 1.59 V
     - open: 22.55-23.50 % at ss_hot (block bench, third cut, earlier landing); not
       rerun
   * - CR-5
     - EN = 0 is not a power-down
     - bench start prints every supply's current with EN = 0 (disabled_vdd_ua, the
       row; disabled_vddc_ua, disabled_vddd_ua, disabled_vbias_ua printed); the
       datasheet states them; a power-down mode waits until the specification is built
     - bench start at every corner
     - @CR5@
