# VETIQ encoder (rtl/vetiq_enc.sv) in the stock sky130hd OpenROAD flow ($FLOW_HOME).
# Run by flow/flow.sh (make flow): make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk
VETIQ_FLOW := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
VETIQ_LIB  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME     = vetiq_enc
export DESIGN_NICKNAME = vetiq_enc
export PLATFORM        = sky130hd

# SystemVerilog functions with loops: the slang front end, as scripts/synth.ys reads it
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(VETIQ_FLOW)/../rtl/vetiq_enc.sv
export SDC_FILE      = $(VETIQ_FLOW)/constraint.sdc

# The flow repairs and times both Liberty corners of VETIQ architecture, Logic
# (the stock flow alone repairs only the typical one)
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(VETIQ_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(VETIQ_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
# hold repaired to 0.1 ns of slack at either corner: the flow's repair sees estimated
# wires, the final timing the extracted ones
export HOLD_SLACK_MARGIN = 0.1

# 46 flip-flops and their thermometer decode: a small core (about 56 um square), 40 % filled
export CORE_UTILIZATION = 40

# Port buffers: plain buf_4 (drives sgen's 70 fF word load); left to itself the flow
# puts a delay cell (clkdlybuf4s15_1) on every port, 1.07 ns of the slow corner's launch
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_4
