current_design niaquad_seq

# 20 MHz, the top of the CLK range
set period 50.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]

# pd and amp_ok are asynchronous, and each enters its own two-flop synchroniser. pd also clears
# the registers and closes the clock gate, where a runt pulse can reach only the first stage of the
# reset synchroniser, so the clock gate's enable is untimed as well.
set_false_path -from [get_ports {pd amp_ok}]

set_output_delay [expr {0.2 * $period}] -clock clk [get_ports {bias_en run ready}]
set_load 0.02 [get_ports {bias_en run ready}]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
