# cal_logic on sky130hd, for the stock ORFS flow
HIPLUX_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/../..)

export DESIGN_NAME = cal_logic
export DESIGN_NICKNAME = cal_logic
export PLATFORM = sky130hd

export VERILOG_FILES = $(HIPLUX_ROOT)/rtl/cal_logic.sv
export SDC_FILE = $(HIPLUX_ROOT)/flow/cal_logic/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# timing at both Liberty corners next to the logic's 1.1 to 1.6 V rail
LIBERTY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_n40C_1v28.lib
export FAST_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_100C_1v65.lib

# removal on the internal reset came out at 0.06 ns at the slow corner with a margin of 0.1
export HOLD_SLACK_MARGIN = 0.3
