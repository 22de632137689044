# Bilrot dual control logic constraints

current_design bilrot_dual_ctrl

# Clock
set period 20.0
create_clock -name clk -period $period [get_ports clk]

# Ports
# Both rotators' phase words and loads come from registers on the same clock,
# and their weights drive the DAC switches, so a fifth of the period is left
# outside on each side.
set inputs [all_inputs -no_clocks]
set outputs [all_outputs]
set_input_delay [expr {0.2 * $period}] -clock clk $inputs
set_output_delay [expr {0.2 * $period}] -clock clk $outputs

# Drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_load 0.01 $outputs
