create_clock -name ph0 -period 2.5 [get_ports clk]

# PORTS
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 [all_inputs]
set_load 0.01 [all_outputs]

# The code and flags change only at a decision, a whole limit cycle ahead of the next count,
# so they are held to the period alone.
set_output_delay -clock ph0 -max 0.0 [all_outputs]
set_output_delay -clock ph0 -min 0.0 [all_outputs]

# ASYNCHRONOUS INPUTS
# en and pq meet only the first flop of their own synchroniser, so a false path from each port
# leaves every path after that flop timed.
set_false_path -from [get_ports en]
set_false_path -from [get_ports pq]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05
