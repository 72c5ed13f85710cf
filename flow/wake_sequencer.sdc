current_design wake_sequencer

# CLOCK
create_clock -name clk -period 30518 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# DERATES
set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late -cell_delay -net_delay 1.05

# PORT ELECTRICALS
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# PORT BUDGETS
set_input_delay -max 2.0 -clock clk [get_ports pd]
set_input_delay -min 0.0 -clock clk [get_ports pd]
set_output_delay -max 2.0 -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]

# ASYNCHRONOUS POWER-DOWN
# pd sets or clears every register at once. On the first clock edge after its release every register but the first
# synchroniser stage loads its own reset value, so a recovery miss can only upset that stage, which the second one
# resolves. The bound of 20 ns still keeps pd's spread across the set and clear pins far below a clock period.
set_max_delay 20 -ignore_clock_latency -from [get_ports pd]
set_false_path -hold -from [get_ports pd]
