current_design bist_seq

# clock
set period 200.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.5 [get_clocks clk]
set_input_transition 0.2 [all_inputs]
set_load 0.02 [all_outputs]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# rst_n has no synchroniser in the sequencer, so its release must come from a
# register on CLK. It is timed for recovery and removal like any other input
# of the CLK domain.
set_input_delay [expr {0.2 * $period}] -clock clk [get_ports rst_n]

# start comes from an unrelated clock and fail from the analyzer's latch, which
# sets at any time. Each reaches only the first flip-flop of its synchroniser,
# where metastability, not path delay, is the hazard, so no path from either
# port is timed.
set_input_delay 0 -clock clk [get_ports {start fail}]
set_false_path -from [get_ports {start fail}]

# outputs to the macro and the requester
set_output_delay [expr {0.2 * $period}] -clock clk [all_outputs]
