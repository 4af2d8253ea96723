# Ones counter on sky130hd
export DESIGN_NAME = ones_counter
export DESIGN_NICKNAME = ones_counter
export PLATFORM = sky130hd

# The flow otherwise takes every core, beside the simulations that CI runs at the same time.
export NUM_CORES = 1

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/ones_counter.sv
export SDC_FILE = $(PROJECT_ROOT)/flow/counter.sdc

# two straps of the met4 and met5 grid fall inside this core
export DIE_AREA = 0 0 70 70
export CORE_AREA = 5.52 5.44 64.4 62.56
export PLACE_DENSITY = 0.5

include $(PROJECT_ROOT)/flow/corners.mk
