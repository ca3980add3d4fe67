# Sequencer timing at 1.024 MHz
current_design pyras_sequencer

set clk_period 976.5625
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# On-chip variation, 5 % either way on every cell and net
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Ports
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]
set_max_fanout 8 [current_design]

# Comparators
# The SAR comparator decides within 30 ns of the falling edge and is read on the rising one. The
# loop comparator decides within 30 ns of the rising edge and is read on the falling one.
set_input_delay -clock clk -clock_fall -max 30 [get_ports cmp_sar]
set_input_delay -clock clk -clock_fall -min 0 [get_ports cmp_sar]
set_input_delay -clock clk -max 30 [get_ports cmp_dsm]
set_input_delay -clock clk -min 0 [get_ports cmp_dsm]

# Host inputs, within 100 ns of a rising edge
set_input_delay -clock clk -max 100 [get_ports {cal rst_n}]
set_input_delay -clock clk -min 0 [get_ports {cal rst_n}]

# Outputs
# The drivers take the bus within 3 ns of either clock edge, which the output delay alone can't
# express for bits that change on both edges. The bound starts at the registers, so the reset's
# clear-to-output arcs keep the plain output check.
set_output_delay -clock clk 0 [all_outputs]
set_max_delay 3 -from [all_registers] -to [all_outputs]
