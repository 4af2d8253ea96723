# Sinc3 decimator at the modulator clock (2.56 MHz)
current_design sinc3_decimator

set period 390.625
create_clock -name clk -period $period [get_ports clk]

# Ports
set inputs [list [get_ports rst_n] [get_ports bit_in] [get_ports {ratio[*]}]]
set outputs [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_load 0.01 $outputs

# The bitstream comes from the comparator latch on the same edge as the
# counter's, so the decimator keeps the counter's budgets of a fifth of the period.
set_input_delay -clock clk -max [expr {0.2 * $period}] $inputs
set_input_delay -clock clk -min 0 $inputs
set_output_delay -clock clk -max [expr {0.2 * $period}] $outputs
set_output_delay -clock clk -min 0 $outputs

# Derates
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05
