# ============================================================================
# constraint.sdc    Trim register at 50 MHz
# ============================================================================

set period_ns      20.0
set io_share       0.2
set driver         sky130_fd_sc_hd__buf_2
set output_load_pf 0.02

# Clock
create_clock -name clk -period $period_ns [get_ports clk]

# Synchronous ports
set sync_inputs [get_ports {wr lock code_in[*]}]
set_input_delay  -max [expr {$period_ns * $io_share}] -clock clk $sync_inputs
set_input_delay  -min 0                               -clock clk $sync_inputs
set_output_delay -max [expr {$period_ns * $io_share}] -clock clk [all_outputs]
set_output_delay -min 0                               -clock clk [all_outputs]
set_driving_cell -lib_cell $driver [all_inputs]
set_load $output_load_pf [all_outputs]

# Asynchronous reset
# rst_n only reaches the synchroniser, whose first stage may go metastable by
# design on release. Its arrival is bounded to one period from the pin and
# its hold check is dropped.
set_max_delay $period_ns -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# Derate on every cell and net, early and late
set_timing_derate -early 0.95
set_timing_derate -late  1.05
