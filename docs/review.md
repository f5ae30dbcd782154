# VETIQ review table

The design review of the plan (VETIQ design review, one round, eleven findings DR-1 to
DR-11) and where this project answers each. "State" says what has been run, at which
corner, and with what result; a row with no run yet says so.

| id | finding (short) | what answers it in the design | test or run | state |
|---|---|---|---|---|
| DR-1 | data reached the switches at a corner-dependent time | sgen registers sign and 14 bits an axis on the CK edge that opens the axis's idle quarter, four carrier cycles after the logic's launch | bench top (rows function_tt, function): EVM over every carrier cycle, the first after each load included | see README results |
| DR-2 | asynchronous hand-off from logic to sgen | CKR made by div4 from the carrier clocks the logic; launch delay from the synthesised netlist at the slow Liberty corner in the top bench | bench top at every corner; flow rows logic_setup/logic_hold | top: see README; flow: not built yet (pending) |
| DR-3 | clock coupling adds in the differential output | each clock line loads RFP and RFN alike in the schematic; the drawn array's spine between the drain buses is later work | bench leak (rows carrier_leakage, carrier_leakage_mismatch) | schematic only; extracted array not drawn yet (pending) |
| DR-4 | sign swap races the AND gates | pulses retimed on CK after the multiplexer and AND gates; the sign registered with the words in an idle quarter | bench top, own row swap_glitches = 0 | see README |
| DR-5 | ripple phase modulation over budget | pulses retimed on CK before at most three driver stages; clkbuf bias loop faster than 27 MHz | bench ripple (row ripple) at every corner | see README |
| DR-6 | fixed VCAS lets the current follow the corner | VCAS from the bench's replica bias (bench/bias.spice) | bench pout at every corner (row pout) | see README |
| DR-7 | output network could not give the budgeted power | balun Lp about 15 nH with the secondary series-tuned (bench/balun.spice); 0.35 mA units | bench pout (rows pout, supply_power) | see README |
| DR-8 | disable left a pulse stuck high | EN = 0 forces all four pulses low and clears the word registers in sgen | bench start, own row disabled_current | see README |
| DR-9 | phase budget summed as RSS | quadrature from CK-retimed pulses, one CK period apart | bench phase (rows iq_phase, iq_phase_mismatch) | see README |
| DR-10 | trim switch overstress | comb's off switch node biased near VDD/2 | bench pout, own row thin_oxide | see README |
| DR-11 | CI time over budget | one code-stepped transient per bench and seed; tt run times tallied in the README | CI run time recorded at each landing | see README |
