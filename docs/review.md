# VETIQ review table

The design review of the plan (VETIQ design review, one round, eleven findings DR-1 to
DR-11) and where this project answers each. "State" says what has been run, at which
corner, and with what result; a row with no run yet says so.

| id | finding (short) | what answers it in the design | test or run | state |
|---|---|---|---|---|
| DR-1 | data reached the switches at a corner-dependent time | sgen registers sign and 14 bits an axis on the CK edge that opens the axis's idle quarter, four carrier cycles after the logic's launch | bench top (rows function_tt, function): EVM over every carrier cycle, the first after each load included | function_tt met at tt (-38.9 dB, schematic); function unmet at the slow corners, where sgen's first cut fails (pending) |
| DR-2 | asynchronous hand-off from logic to sgen | CKR made by div4 from the carrier clocks the logic; launch delay from the synthesised netlist at the slow Liberty corner in the top bench | bench top at every corner; flow rows logic_setup/logic_hold | top as DR-1; launch delay 772 ps from OpenSTA at ss_100C_1v60 on the synthesised netlist; flow not built yet (pending) |
| DR-3 | clock coupling adds in the differential output | each clock line loads RFP and RFN alike in the schematic; the drawn array's spine between the drain buses is later work | bench leak (rows carrier_leakage, carrier_leakage_mismatch) | schematic only, -123.5 dBc at tt: no drawn clock-to-drain coupling yet (drawn array pending) |
| DR-4 | sign swap races the AND gates | pulses retimed on CK after the multiplexer and AND gates; the sign registered with the words in an idle quarter | bench top, own row swap_glitches = 0 | 0 at tt (schematic, per-axis count); unmet at the slow corners (pending) |
| DR-5 | ripple phase modulation over budget | pulses retimed on CK before at most three driver stages; clkbuf bias loop faster than 27 MHz | bench ripple (row ripple) at every corner | -30.1 dBc at tt, -38.7 dBc at ff_cold; the slow corners fail (pending); edges move about 770 ps/V at tt against the plan's 200 ps/V (attempt 1 of 3 recorded) |
| DR-6 | fixed VCAS lets the current follow the corner | VCAS from the bench's replica bias (bench/bias.spice) | bench pout at every corner (row pout) | +7.43 dBm tt, +7.76 dBm ff_cold; no output at the slow corners (sgen, pending) |
| DR-7 | output network could not give the budgeted power | balun Lp about 15 nH with the secondary series-tuned (bench/balun.spice); 0.35 mA units | bench pout (rows pout, supply_power) | +7.43 dBm and 46.2 mW at tt (schematic) |
| DR-8 | disable left a pulse stuck high | EN = 0 forces all four pulses low and clears the word registers in sgen | bench start, own row disabled_current | 28.3 uA at tt (schematic) |
| DR-9 | phase budget summed as RSS | quadrature from CK-retimed pulses, one CK period apart | bench phase (rows iq_phase, iq_phase_mismatch) | 90.97 deg at tt, 90.22 deg at ff_cold; 8 seeds at tt within 89.8 to 91.7 deg (first whole run, seven samples read); slow corners pending |
| DR-10 | trim switch overstress | comb switches are nfet_g5v0d10v5 (the plan's alternative), off node held at VDD through 250 kohm | bench pout, own row thin_oxide | comb switches are 5 V devices; 1.846 V at tt, 2.026 V at ff_cold from sgen's line drivers' overshoot (pending) |
| DR-11 | CI time over budget | one code-stepped transient per bench and seed; tt run times tallied in the README | CI run time recorded at each landing | README run-time tally; this landing's CI is over the 30-minute aim |
