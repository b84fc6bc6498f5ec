export DESIGN_NAME = seq
export DESIGN_NICKNAME = seq
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(BONHOLD_ROOT)/rtl/seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(BONHOLD_ROOT)/flow/seq.sdc

export CORNERS = slow fast
export DIE_AREA = 0 0 56 56
export CORE_AREA = 8 8 48 48
export IO_CONSTRAINTS = $(BONHOLD_ROOT)/flow/io.tcl
export PDN_TCL = $(BONHOLD_ROOT)/flow/pdn.tcl
export PLACE_DENSITY = 0.5
export HOLD_SLACK_MARGIN = 0.1
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
# CLK runs through the clock trees in power-down, where buf_4 trees doubled the macro's current
export CTS_BUF_LIST = sg13g2_buf_1
export USE_FILL = 1
export OR_SEED = 7
