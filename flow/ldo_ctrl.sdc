# Constraints of ldo_ctrl

set period 500.0
set io_fraction 0.2

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# Inputs
set inputs [get_ports {en rst_n q}]
set_input_delay -clock clk -max [expr {$io_fraction * $period}] $inputs
set_input_delay -clock clk -min 0.0 $inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]

# EN and RST_N are asynchronous clears, so they keep only the bound above and no hold or removal
# check. The enable synchroniser and the idle sequencer make their release safe at any time.
set_false_path -hold -from [get_ports {en rst_n}]

# Outputs to the analog core
# EQ is the clock itself, gated by the trial phase. It is timed like the other outputs, with the
# clock path as data. No gating check is wanted on that gate, because the falling-edge copy of the
# phase blanks the rising edge at which the phase changes.
set_output_delay -clock clk -max [expr {$io_fraction * $period}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# Each output drives a sky130_fd_sc_hd__buf_2 (1.7 fF) at the end of a short route
set_load 0.01 [all_outputs]

# Derates
set_timing_derate -late 1.05
set_timing_derate -early 0.95
