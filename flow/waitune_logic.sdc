set period 31.25
set half [expr {$period / 2}]

# CLOCK
create_clock -name clk -period $period [get_ports clk]

# DRIVERS AND LOADS
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]
set_load 0.020 [get_ports {line_p line_n}]    ;# predriver gates of the dac line drivers

# COMPARATOR
# q changes only after the rising edge and the comparator's SR latch holds it
# through reset, so its path to the falling-edge flop has half a period. The
# comparator is given 10 ns to resolve.
set_input_delay -clock clk -max 10.0 [get_ports q]
set_input_delay -clock clk -min 0.0 [get_ports q]

# DAC LINES
# The lines must follow the falling edge within 3 ns, so the loop delay stays
# near half a period. The budget is written against the next rising edge.
set_output_delay -clock clk -max [expr {$half - 3.0}] [get_ports {dout line_p line_n}]
set_output_delay -clock clk -min 0.0 [get_ports {dout line_p line_n}]

# CONTROL LOGIC
# start and rst come from registers on the rising edge, and busy and count go
# to registers on the rising edge. The control logic keeps 10 ns of each period.
set_input_delay -clock clk -max 10.0 [get_ports {start rst}]
set_input_delay -clock clk -min 0.0 [get_ports {start rst}]
set_output_delay -clock clk -max 10.0 [get_ports {busy count[*]}]
set_output_delay -clock clk -min 0.0 [get_ports {busy count[*]}]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
