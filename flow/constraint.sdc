# VETIQ encoder (rtl/vetiq_enc.sv): constraints of the stock sky130hd OpenROAD flow and
# of its final timing at the slow (ss_100C_1v60) and fast (ff_n40C_1v95) Liberty corners
# (VETIQ architecture, Timing and Logic). Units of the kit's Liberty: ns and pF.
current_design vetiq_enc

# CKR, the frame clock: carrier / 8 = 433.92 MHz / 8 = 54.24 MHz
set t_ckr 18.437
# one carrier cycle, 1 / 433.92 MHz
set t_c 2.3046
create_clock -name ckr -period $t_ckr [get_ports ckr]

# 5 % on-chip variation on every cell and net delay, late 1.05 and early 0.95 (VETIQ
# architecture, Logic). Written here, so the flow's repair at each step and the final
# timing both see it (the flow writes it on into each step's SDC).
set_timing_derate -late  1.05 -cell_delay
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late  1.05 -net_delay
set_timing_derate -early 0.95 -net_delay

# CKR's edge at this pin: div4's output inverter (x4) into 30 fF (wire and this pin)
# gives 20-80 % edges of 34 to 103 ps at the four corners (schematic, run folder
# flow/ckr); 0.15 ns leaves room for the wire's resistance
set_input_transition 0.15 [get_ports ckr]

# I and Q: the baseband changes its codes on CKR's falling edge, so they are stable
# around the rising edge that samples them. Its clock-to-output and wire are given a
# quarter period (4.6 ns) at most, and never less than nothing.
set codes [get_ports {i[*] q[*]}]
set_input_delay -clock ckr -clock_fall -max [expr {$t_ckr / 4}] $codes
set_input_delay -clock ckr -clock_fall -min 0 $codes
# a baseband register's output through its wire
set_input_transition 0.5 $codes

# EN: asynchronous. EN = 0 clears the two synchroniser flip-flops at once, and through
# them every register; its release is taken by the two flip-flops on CKR, so neither
# recovery nor removal against CKR applies to the pin. The assert is bounded: it
# reaches the synchroniser within one carrier cycle.
set_max_delay $t_c -ignore_clock_latency -from [get_ports en]
set_false_path -hold -from [get_ports en]
# a level from outside the block through its wire, as the codes
set_input_transition 0.5 [get_ports en]

# The words (SI, SQ, IW, QW) settle within three carrier cycles of CKR's rise at this
# pin, since sgen takes them four carrier cycles after it: output delay T - 3 TC.
set words [all_outputs]
set_output_delay -clock ckr -max [expr {$t_ckr - 3 * $t_c}] $words
# sgen closes its word latches 4 TC plus one CK period (about 9.8 ns) after a launch,
# about 8.6 ns before the next; a word that never changes before CKR's rise holds
set_output_delay -clock ckr -min 0 $words
# sgen's word latch input (a 0.42 um pass gate and the node it drives, about 4 fF)
# and about 300 um of wire at up to 0.22 fF/um (the platform's met3 figure), 66 fF
set_load 0.070 $words
