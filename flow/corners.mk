# Both ends of the supply and temperature range are repaired at once. The
# slow view is at 1.60 V and 100 C and the fast one at 1.95 V and -40 C,
# the nearest that the PDK ships to 1.62 V, 85 C and 1.98 V, -40 C.
LIBERTY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100
