# benches/flow.tcl writes the RTL of module enc6 alone and the SDC into WORK_HOME before it
# calls make.
export DESIGN_NAME = enc6
export DESIGN_NICKNAME = enc6
export PLATFORM = sky130hd

export VERILOG_FILES = $(WORK_HOME)/enc6.sv
export SDC_FILE = $(WORK_HOME)/enc6.sdc
export ABC_CLOCK_PERIOD_IN_PS = 4000

# FLOORPLAN
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.55

# CORNERS
# The stock flow repairs one corner unless both libraries are named here.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib

# REPAIR MARGINS
# The flow repairs on its estimated wires, while flow/timing.tcl judges setup on the extracted
# maximum RC, so repair aims 0.15 ns above zero.
export SETUP_SLACK_MARGIN = 0.15
export HOLD_SLACK_MARGIN = 0.05
export TNS_END_PERCENT = 100
