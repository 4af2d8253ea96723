# Sinc3 decimator on sky130hd
export DESIGN_NAME = sinc3_decimator
export DESIGN_NICKNAME = sinc3_decimator
export PLATFORM = sky130hd

# The flow otherwise takes every core, beside the simulations that CI runs at the same time.
export NUM_CORES = 1

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/sinc3_decimator.sv
export SDC_FILE = $(PROJECT_ROOT)/flow/decimator.sdc

# Synthesis gives about 10,300 um^2 of cells, so the core starts at 41 % and
# the placer keeps its density of 0.5 instead of raising it.
export DIE_AREA = 0 0 170 170
export CORE_AREA = 5.52 5.44 164.22 163.2
export PLACE_DENSITY = 0.5

include $(PROJECT_ROOT)/flow/corners.mk
