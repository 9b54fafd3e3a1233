export DESIGN_NAME = clire_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(DESIGN_DIR)/../rtl/clire_ctrl.sv
export SDC_FILE = $(DESIGN_DIR)/clire_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# the flow would take the SDC's "-period 20" as picoseconds
export ABC_CLOCK_PERIOD_IN_PS = 20000

export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60

# repair at both kit corners
SKY130_HD_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

export DETAILED_ROUTE_END_ITERATION = 30
