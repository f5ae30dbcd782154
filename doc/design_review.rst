VETIQ review table
==================

Every finding of the project's design reviews (VETIQ design reviews: the review of
the plan, DR-1 to DR-11; the second review of the plan, case 1; the review of the
first circuit, R-1 to R-9; the review of the revised plan, RP-1 to RP-5; the review
of the corners landing, CR-1 to CR-5; a report after it, S-1), what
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
     - launch delay 1,811 ps (routed netlist, OpenRCX max rules, ss_100C_1v60, 5 %
       derate) in the top and scoring benches; logic_setup 2.335 ns and logic_hold
       0.124 ns over both Liberty corners, 0 routing violations; top met at every
       corner (verification run of this landing)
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
     - 0 at every corner through the twelve-code sequence (verification run of this
       landing); no glitch in sgen's block bench at any corner or crossing
   * - DR-5
     - ripple phase modulation over budget
     - clkbuf's first stages and sgen's flip-flops on RC-filtered local supplies
     - bench ripple (row ripple); block bench slopes (``make slopes``)
     - -43.36 dBc tt, -38.82 ss_hot, -36.28 ss_cold, -47.92 ff_cold (met; verification
       run of this landing); attempts in the design notes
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
     - 89.61 to 89.68 deg at the four corners; 8 samples 89.26 to 89.76 deg
       (verification run of this landing)
   * - DR-10
     - trim switch overstress
     - comb switches are nfet_g5v0d10v5, off node held at VDD
     - bench pout, own row thin_oxide (array switches, sgen's line drivers, clkbuf's
       output stage)
     - comb switches are 5 V devices; thin_oxide over every 1.8 V device unmet at
       every corner (pending; see CR-1)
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
     - scoring_floor -76.00 to -77.15 dB at the four corners with the twelve-code
       sequence (verification run of this landing; -78.70 to -79.85 with the 9 n
       sequence, previous landing); the same deck with the I code one cycle late, by
       hand, earlier landing: -15.4 dB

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
     - the pytest cases pass but one listed miss (an ideal modulator through the
       synthetic network with a 2 % image term reads -37.4 dB against -40 asked, since
       the twelve-code sequence changes code every frame; signoff/pending); function_tt
       -33.17 dB; function -31.44 (ss_cold) to -33.21 dB (ss_hot) at the four corners;
       scoring_floor -76.00 to -77.15 dB (verification run of this landing)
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
       CPU at tt; CI about 362 CPU-minutes in this landing's verification run (README)
   * - R-6
     - CI at 7,078 s of its 7,200 s limit
     - sgen at most 700 transistors with literal sizes; decks cut to their windows;
       levers measured (design notes, run-time levers)
     - CI time and each bench's CPU in the README
     - CI 3,517 s (58.6 minutes) and about 362 CPU-minutes in the verification run of
       this landing (README's run-time tally): the top bench without any XSPICE
       instance and at a 20 ps cap, sgen's supplies at their running level in the
       phase and ripple benches, step caps of the phase and start benches, the clkbuf
       bench's margin transients in a block bench, bypass in the power bench (which
       misreads VDDC at the fast and slow corners: design notes); 240 CPU-minutes not
       yet reached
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
     - superseded by CR-1 (every 1.8 V device): unmet at every corner, pending; sgen's
       three recorded attempts (third, fourth and fifth cuts; best 2.128 V at the slave
       nodes, the fifth cut, not integrated); the array 1.951 V and clkbuf's output
       stage 1.970 V at ff_cold (runs of this landing without bypass)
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
     - [[fault]] sgen_words_crossed failing spec:function_tt, the cheapest row that
       sees it (one top run at tt); the model's agreement sees it too
     - caught in the verification run of this landing (faults: 3 of 3);
       tests/faults/sgen_words_crossed.patch crosses IM2 with IL2 at the I word store:
       top at tt -21.56 dB against -33.05 (a run outside CI), and one model bench run
       at tt moves agree_db from 0.14 to 6.35 dB and agree_deg from 1.1 to 20.3 deg
       (evm_db stays -40.08 dB: the tables come from the array alone, not through the
       word store, so the fault cannot fail spec:evm as the plan first said)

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
     - row thin_oxide unmet at every corner (pending): 2.349 V tt, 2.172 ss_hot, 2.058
       ss_cold, 2.446 V ff_cold, worst in the encoder's kit cells; sgen 2.126 V and
       div4 2.091 V at tt (verification run of this landing); the pytest cases pass;
       the dynamic nodes are mended once the specification is built
   * - CR-2
     - no transistor bench could see the MSB:LSB weight
     - the top bench's twelve codes include unequal MSB and LSB counts on both sides
       of 7|8 and 56|57 (scripts/make_symbols.py); the model's eight agreement codes
       likewise; the planted sgen fault crosses IM2 with IL2 at the word store
     - pytest (a modulator whose MSB cells weigh 7 units reads at least 10 dB worse
       than the ideal one through the top bench's scoring); [[fault]]
       sgen_words_crossed failing spec:function_tt
     - the pytest case passes (-38.8 dB against -312.8 for the ideal modulator); the
       fault is caught by function_tt in the verification run (a run outside CI at tt:
       -21.56 dB against -33.05); function -31.44 to -33.21 dB at the four corners;
       the model's agreement 0.115 to 0.149 dB and 1.07 to 1.37 deg
   * - CR-3
     - clkbuf's filter capacitors were ideal at 1.7 GHz in the kit's model
     - each of clkbuf's 26 filter capacitors is ten 98 x 2 um devices (2 um channels),
       15.68 pF against 15.70 (.ac at tt, ss and ff within 0.3 %); the filters' gate
       area in the datasheet
     - rows ripple, thin_oxide and pout at every corner after the change; make cross
       (clkbuf at the five crossings)
     - ripple -43.36 to -36.28 dBc, pout +5.80 to +7.43 dBm, clkbuf rows met, at every
       corner (verification run); iq_phase within 0.005 deg of the previous landing's
       at each corner on the 116 ns deck before the phase bench was shortened; make
       cross: clkbuf passes at the five crossings; areas in the datasheet (Layout and
       area)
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
     - with EN = 0 at tt: VDD 29.4 uA, VDDC 3,828 uA, VDDD 0.002 uA, the bias's
       reference 182 uA; VDDC 2,818 to 5,771 uA over the corners (verification run);
       in the datasheet (Supplies and their currents)

Report after the corners landing
--------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 20 28 20 26

   * - id
     - finding (short)
     - what answers it
     - test or run
     - state
   * - S-1
     - datasheet's slow-corner VDDC read low by the power bench's bypass
     - those figures and totals withdrawn; README and bench comment corrected
     - none: no bench reads slow-corner VDDC without bypass
     - open: no slow-corner VDDC figure
