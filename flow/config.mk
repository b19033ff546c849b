export DESIGN_NAME = texfill_timing
export DESIGN_NICKNAME = texfill_timing
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/texfill_timing.sv
export SDC_FILE = $(PROJECT_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# FLOORPLAN
# The core is far larger than its few dozen cells need, so that the 11 pins and two met5 straps fit.
export DIE_AREA = 0 0 80 80
export CORE_AREA = 10 10 70 70
export PLACE_DENSITY = 0.3

# CORNERS
# run_flow.sh names the two Liberty files, and its timing check reads the same ones.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SLOW_LIBERTY)
export FAST_LIB_FILES = $(FAST_LIBERTY)

# The sign-off check adds a 5 % derate, which the repair does not see, so hold is repaired with margin.
export HOLD_SLACK_MARGIN = 0.3
export SETUP_SLACK_MARGIN = 0.3

export NUM_CORES = 2
