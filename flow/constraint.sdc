# ==============================================================================
# constraint.sdc: wake sequencer clock and port timing
# ==============================================================================

current_design wake_sequencer

set clock_period 5.0
set io_share     0.2

create_clock -name clk -period $clock_period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

set_input_delay  [expr {$clock_period * $io_share}] -clock clk [all_inputs -no_clocks]
set_output_delay [expr {$clock_period * $io_share}] -clock clk [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late  1.05
