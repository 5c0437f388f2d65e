current_design mekref_logic

set period 100.0
set io_delay [expr {0.2 * $period}]

create_clock -name clk10 -period $period [get_ports clk10]

# the test reference is asynchronous, and only the gate level crosses into
# clk10, through a two-flop synchroniser
create_clock -name ref_clk -period $period [get_ports ref_clk]
set_clock_groups -asynchronous -group clk10 -group ref_clk

set_input_delay $io_delay -clock clk10 [all_inputs -no_clocks]
set_output_delay $io_delay -clock clk10 [all_outputs]
set_load 0.02 [all_outputs]

# window flags after clk10 rises, the bounds that the window bench holds its
# clock-to-flag delay to (rows window_delay_min and window_delay_max)
set flags [get_ports {above below}]
set_input_delay -min 0.05 -clock clk10 $flags
set_input_delay -max 5.0 -clock clk10 $flags

set_timing_derate -early 0.95
set_timing_derate -late 1.05
