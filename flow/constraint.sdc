# pll_ctrl constraints

current_design pll_ctrl

set period 20.0

# Clocks
create_clock -name clk_ref -period $period [get_ports clk_ref]

# FB runs at up to 130 MHz in the fastest band at N = 8 while the band search
# counts, so its own counter is timed at 7.5 ns.
create_clock -name fb_clk -period 7.5 [get_ports fb_clk]

set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]
set_clock_transition 0.15 [all_clocks]

# Derate every cell and net by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive and load the ports
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Time the APB requester and the macro against the REF rising edge
# The budgets count from the mean clock arrival at the registers, because the
# requester and the macro sit on the same clock tree as pll_ctrl.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk_ref]
set bus_inputs [get_ports {psel penable pwrite paddr[*] pwdata[*] wide}]
set_input_delay {*}$outside -max 4.0 $bus_inputs
set_input_delay {*}$outside -min 0.5 $bus_inputs
set_output_delay {*}$outside -max 4.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# The reset and standby_req are asynchronous and enter through synchronisers,
# so they keep a bound of half a period and no hold check.
set async_inputs [get_ports {rst_n standby_req}]
set_max_delay -ignore_clock_latency 10.0 -from $async_inputs
set_false_path -hold -from $async_inputs

# The Gray count crosses from FB into the REF domain through a two-stage
# synchroniser. Its bits are bounded below one FB period, so the sampled code
# moves by one step at most, and the crossing has no hold check.
set_max_delay -ignore_clock_latency 5.0 -from [get_clocks fb_clk] -to [get_clocks clk_ref]
set_false_path -hold -from [get_clocks fb_clk] -to [get_clocks clk_ref]
