# Ones counter on sky130hd
export DESIGN_NAME = ones_counter
export DESIGN_NICKNAME = ones_counter
export PLATFORM = sky130hd

export VERILOG_FILES = $(COUNTER_ROOT)/rtl/ones_counter.sv
export SDC_FILE = $(COUNTER_ROOT)/flow/counter.sdc

# two straps of the met4 and met5 grid fall inside this core
export DIE_AREA = 0 0 70 70
export CORE_AREA = 5.52 5.44 64.4 62.56
export PLACE_DENSITY = 0.5

# Both ends of the supply and temperature range are repaired at once. The
# slow view is at 1.60 V and 100 C and the fast one at 1.95 V and -40 C,
# the nearest that the PDK ships to 1.62 V, 85 C and 1.98 V, -40 C.
LIBERTY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100
