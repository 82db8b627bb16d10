export DESIGN_NAME = align
export DESIGN_NICKNAME = align
export PLATFORM = sky130hd

export VERILOG_FILES = $(DESIGN_DIR)/../rtl/align.sv
export SDC_FILE = $(DESIGN_DIR)/align.sdc
export SYNTH_HDL_FRONTEND = slang

# timing repair at both ends of the supply and temperature range (1.71 to 1.89 V, -40 to 85 C),
# with the nearest Liberty views outside it
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# hold repair works on estimated wiring, so it aims 0.2 ns above zero for the extracted layout
export HOLD_SLACK_MARGIN = 0.2

export CORE_UTILIZATION = 40

# the rightmost met4 stripe's via stacks sat within met3 spacing of the pins at 1 um, and detailed
# routing took 12 minutes to clear the four violations
export CORE_MARGIN = 5
export PLACE_DENSITY = 0.6

# the machine is shared
export NUM_CORES = 2
