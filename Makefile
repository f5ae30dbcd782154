# VETIQ: 2x7-bit RF-DAC quadrature modulator on SKY130.
#   make        the main job: the whole circuit at tt (bench top: EVM; bench pout: output power)
#   make test   the test command of CI: pytest (tests/) and `signoff run` on every configuration
#   make rtl    the logic's builds: synthesised netlist, its SPICE, the flow (launch delay from its
#               routed netlist), the codes file's path
#   make gds    the drawn arrays' GDS (layout/vetiq_array.py, klayout.db) and their extraction
#               with the fingers merged (the netlist that the benches simulate)
SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
HD      := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
TT_LIB  := $(HD)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
SS_LIB  := $(HD)/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
HD_SPICE := $(HD)/spice/sky130_fd_sc_hd.spice
PYTHON  ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
export TMPDIR := /tmp

RTL  := rtl/vetiq_enc.sv
B    := build/rtl
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all main rtl gds test pytest signoff clean comb-ac balun-ac bias-dc slopes cross clkbuf-supply clkbuf-margin sgen-margins sgen-crossings
CORNERS := tt ss_hot ss_cold ff_cold
all: main

main: rtl
	signoff sim signoff/vetiq.toml top --corner tt
	signoff sim signoff/vetiq.toml pout --corner tt

rtl: $(B)/vetiq_enc_hd.spice $(B)/hd_cells.spice $(B)/symbols_path.vh $(B)/launch_delay.spice

gds: build/gds/vetiq_array.gds build/extracted/vetiq_array_merged.spice

build/gds/vetiq_array.gds: layout/vetiq_array.py
	mkdir -p build/gds && $(PYTHON_EXE) layout/vetiq_array.py $@

# Magic's extraction (signoff extract: one device a finger), then the parallel fingers
# merged into the schematic's devices, every capacitor kept (R-5; signoff checks that it
# matches the schematic and keeps Magic's capacitance)
build/extracted/vetiq_array_merged.spice: build/gds/vetiq_array.gds scripts/merge_fingers.py ip/vetiq_array.spice
	signoff extract -D merged= signoff/vetiq_array.toml vetiq_array
	$(PYTHON) scripts/merge_fingers.py build/extracted/vetiq_array.spice $@

doc/array_layout.png: build/gds/vetiq_array.gds scripts/array_png.py
	$(PYTHON_EXE) scripts/array_png.py $< $@

$(B)/tt.lib: $(TT_LIB)
	mkdir -p $(B) && cp $< $@

$(B)/vetiq_enc_hd.json $(B)/vetiq_enc_hd.v: $(RTL) scripts/synth.ys $(B)/tt.lib
	yosys -q -l $(B)/synth.log -s scripts/synth.ys

$(B)/vetiq_enc_hd.spice: $(B)/vetiq_enc_hd.json scripts/netlist_to_spice.py
	$(PYTHON) scripts/netlist_to_spice.py $< $(HD_SPICE) $@

$(B)/hd_cells.spice: $(B)/vetiq_enc_hd.spice scripts/kit_cells.py
	$(PYTHON) scripts/kit_cells.py $(HD_SPICE) $@ $< -- sky130_fd_sc_hd__conb_1 sky130_fd_sc_hd__buf_2 sky130_fd_sc_hd__dfxtp_1

# ---- flow: the encoder through the stock sky130hd OpenROAD flow (flow/flow.sh) ----
# One run of the flow (about 2.5 minutes on 4 cores) leaves the routed design in
# build/flow, which the bench flow judges (signoff), and the launch delay that the
# benches use, read from the routed netlist at the slow corner (make rtl builds it).
FLOW_SRC := $(RTL) flow/config.mk flow/constraint.sdc flow/flow.sh
.PHONY: flow
flow: $(B)/launch_delay.spice
	@cat build/flow/time.txt build/flow/check/figures.txt

$(B)/launch_delay.vh $(B)/launch_delay.spice &: $(FLOW_SRC)
	flow/flow.sh build

# the datasheet's picture of the routed encoder: the flow's own picture, scaled
doc/enc_layout.png: $(B)/launch_delay.spice
	$(PYTHON) -c "from PIL import Image; Image.open('build/flow/reports/sky130hd/vetiq_enc/base/final_all.webp.png').convert('RGB').resize((550, 550), Image.LANCZOS).quantize(64).save('$@', optimize=True)"
# ---- end of flow ----

bench/top_symbols.mem: scripts/make_symbols.py
	$(PYTHON) $< mem > $@

bench/reference_codes.spice: scripts/make_symbols.py
	$(PYTHON) $< pwl > $@

$(B)/symbols_path.vh: bench/top_symbols.mem
	mkdir -p $(B) && echo '`define SYMBOLS "$(abspath bench/top_symbols.mem)"' > $@

# The top and scoring benches' logic (bench/top_words.sv: baseband source and encoder
# RTL) runs in Icarus inside each run (scripts/top_bench.py); it reads the codes file's
# path and the launch delay from build/rtl.

# sgen's block bench (bench/blocks/sgen_timing.sp, bench/blocks/sgen_ff_setup.sp): margins, pulses,
# edges, stress, size, power and CK -> line slope at the corners; the crossings once
sgen-margins: rtl
	$(PYTHON) scripts/sgen_margins.py

sgen-crossings: rtl
	$(PYTHON) scripts/sgen_margins.py --corners ff_hot_lv,tt_rc_high,tt_rc_low,tt_vddc_lo,tt_vddc_hi --slope "" --out build/sgen_x

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# Every configuration at once: signoff/vetiq.toml in the foreground, the others (the
# drawn array's, a few minutes) beside it with their output kept and printed after it;
# any run's failure fails the target. They share the machine's cores.
MAIN_CONFIG := signoff/vetiq.toml
signoff: rtl gds
	@mkdir -p build/signoff-logs; rc=0; pids=""; \
	for c in $(filter-out $(MAIN_CONFIG),$(CONFIGS)); do n=$$(basename $$c .toml); \
	  ( signoff run $$c > build/signoff-logs/$$n.log 2>&1; echo $$? > build/signoff-logs/$$n.rc ) & pids="$$pids $$!"; done; \
	echo "== signoff run $(MAIN_CONFIG)"; signoff run $(MAIN_CONFIG) || rc=1; \
	wait $$pids; \
	for c in $(filter-out $(MAIN_CONFIG),$(CONFIGS)); do n=$$(basename $$c .toml); echo "== signoff run $$c"; \
	  cat build/signoff-logs/$$n.log; [ "$$(cat build/signoff-logs/$$n.rc 2>/dev/null)" = 0 ] || rc=1; done; \
	exit $$rc

# Block benches (bench/blocks/, run by scripts/blockbench.py at each corner; outside CI).
comb-ac:
	@set -o pipefail; for c in $(CORNERS); do echo "== comb_ac $$c"; \
	  $(PYTHON) scripts/blockbench.py bench/blocks/comb_ac.sp $$c | grep -E '^comb_|^cpu_s'; done

# each block's delay and its slope against VDDC (ripple budget), at tt and ss_cold
slopes: rtl
	$(PYTHON) scripts/slopes.py

# crossed corners of clkbuf and div4 (ff 85 C 1.62 V, tt with high and low R and C,
# VDDC and VDD 0.36 V apart either way)
cross:
	$(PYTHON) scripts/cross.py

# the input buffer's 27.12 MHz ripple sensitivity and its 0.2 V input margin
clkbuf-margin:
	@set -o pipefail; for c in $(CORNERS) ss_cold_159 ss_hot_159; do echo "== clkbuf_margin $$c"; \
	  $(PYTHON) scripts/blockbench.py bench/blocks/clkbuf_margin.sp $$c | grep -E '^ck_|^amp0p2|^cpu_s|^#'; done

clkbuf-supply:
	@set -o pipefail; for c in $(CORNERS) ss_cold_159 ss_hot_159; do echo "== clkbuf_supply $$c"; \
	  $(PYTHON) scripts/blockbench.py bench/blocks/clkbuf_supply.sp $$c | grep -vE '^(Circuit|Note|Doing|Using|No\.|Total|Reference)'; done

balun-ac:
	@set -o pipefail; $(PYTHON) scripts/blockbench.py bench/blocks/balun_ac.sp tt | grep -E '^balun_|^cpu_s'

bias-dc:
	@set -o pipefail; for c in $(CORNERS); do echo "== bias_dc $$c"; \
	  $(PYTHON) scripts/blockbench.py bench/blocks/bias_dc.sp $$c | grep -E '^vcas_v|^unit_ma|^cpu_s'; done

clean:
	rm -rf build

# ---- logic bench (command bench `logic`: rows logic_bench and logic_reset) ----
# The encoder's RTL self-checked around the model in Icarus (bench/logic_tb.sv) and its
# reset test (bench/logic_reset.sv), run by scripts/logic_bench.py; work files in
# build/logic. It needs model/vetiq_model.sv.
.PHONY: logic
logic:
	$(PYTHON) scripts/logic_bench.py

# ---- model (model/: the real-number model and its command bench; VETIQ design notes,
# the model bench). `make model` runs the bench at tt under signoff; `make model-record`
# the longer record outside CI (24 codes through the whole circuit, about 32 CPU-minutes at
# tt; scripts/model_record.py, run folder build/model_record/tt); `make model-plots`
# redraws doc/model_table.png and doc/model_constellation.png from the tt run.
.PHONY: model model-record model-plots
model: rtl gds
	signoff sim signoff/vetiq.toml model --corner tt --samples 0

model-record: rtl gds
	$(PYTHON) scripts/model_record.py tt

model-plots:
	$(PYTHON) scripts/plot_model.py build/signoff/vetiq.sim.model/spec/model/tt doc
