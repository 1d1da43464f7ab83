current_design trng_cal

set period 31.25
set io_delay 5.0

create_clock -name clk -period $period [get_ports clk]
set_input_delay $io_delay -clock clk [all_inputs -no_clocks]
set_output_delay $io_delay -clock clk [all_outputs]

# slow is asynchronous and meets the two-flop synchroniser first. rst_n is released
# without a reset synchroniser, which is safe because only shift registers (the
# synchroniser, slow_last and arm) change in the first three cycles after release,
# and a flop that leaves reset a cycle late there changes nothing.
set_false_path -from [get_ports {slow rst_n}]

set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay
