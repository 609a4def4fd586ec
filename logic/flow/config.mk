# OpenROAD flow (ORFS) configuration of leaquad_ctrl on sky130hd.
# logic/flow.tcl runs it with every output under build/logic/orfs (WORK_HOME).
export DESIGN_NAME = leaquad_ctrl
export DESIGN_NICKNAME = leaquad_ctrl
export PLATFORM = sky130hd

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
LOGIC_DIR := $(abspath $(FLOW_DIR)/..)
export VERILOG_FILES = $(LOGIC_DIR)/leaquad_spi.sv $(LOGIC_DIR)/leaquad_seq.sv $(LOGIC_DIR)/leaquad_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# Timing repair at both ends: slow and fast Liberty of the kit, which bound the
# channel's corners (1.7 V at 0 C to 1.9 V at 85 C). Synthesis maps with the
# platform's typical library.
LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Supplies VDDD and VSSD
export PDN_TCL = $(FLOW_DIR)/pdn.tcl
export PWR_NETS_VOLTAGES = VDDD 1.8
export GND_NETS_VOLTAGES = VSSD 0.0

# A small block: about 2700 um2 of cells
export CORE_UTILIZATION = 35
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.6
export TNS_END_PERCENT = 100
# Tens of ns of slack: placement need not chase timing or congestion
export GPL_TIMING_DRIVEN = 0
export GPL_ROUTABILITY_DRIVEN = 0
