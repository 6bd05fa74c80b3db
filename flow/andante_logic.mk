# OpenROAD flow settings of the SAR logic

# Read by the stock flow in $FLOW_HOME as DESIGN_CONFIG; paths count from this folder.
ANDANTE_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
ANDANTE_ROOT := $(abspath $(ANDANTE_FLOW)/..)
SKY130_LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = andante_logic
export DESIGN_NICKNAME = andante_logic
export PLATFORM = sky130hd

# Read the SystemVerilog through slang
export VERILOG_FILES = $(ANDANTE_ROOT)/rtl/andante_logic.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(ANDANTE_FLOW)/andante_logic.sdc

# Floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.55

# Repair at both corners
# ss at -40 C and ff at -40 C are the slowest and fastest of the kit's libraries
# within the macro's range (1.62 to 1.98 V, -40 to 85 C).
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130_LIBERTY)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SKY130_LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.05

# Repair after the tree with the SDC read again, clocks propagated
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(ANDANTE_FLOW)/post_cts.tcl
export ANDANTE_SDC = $(ANDANTE_FLOW)/andante_logic.sdc
