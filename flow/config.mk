# Decimator on sky130hd through the stock OpenROAD flow

export DESIGN_NAME = decim
export DESIGN_NICKNAME = decim
export PLATFORM = sky130hd

export VERILOG_FILES = $(DECIM_ROOT)/rtl/decim.sv
export SDC_FILE = $(DECIM_ROOT)/flow/decim.sdc
export SYNTH_HDL_FRONTEND = slang
export ABC_AREA = 1
export ABC_CLOCK_PERIOD_IN_PS = 3906250

# Slow and fast corners, repaired together
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Floorplan
# With the default 1 um core margin, a met3 pin stub at the die edge kept a
# spacing violation against a VSS via through every detailed-routing pass.
export CORE_UTILIZATION = 55
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.7

export NUM_CORES = 2
