# clocks
create_clock -name clk_ref -period 17.9 [get_ports clk_ref]
create_clock -name div4 -period 3.7 [get_ports div4]
create_clock -name clk_div -period 17.9 [get_ports clk_div]
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# drivers, loads and derates
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.02 [all_outputs]
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# register port and status outputs
source /opt/signoff/sdc.tcl
set register_inputs [get_ports {addr[*] wdata[*] we}]
set ref_outputs [get_ports {rdata[*] band[*] hold odiv[*] locked cal_fail}]
set at_ref [at_mean_arrival clk_ref]
set_input_delay {*}$at_ref -max 7.0 $register_inputs
set_input_delay {*}$at_ref -min 0.5 $register_inputs
set_output_delay {*}$at_ref -max 7.0 $ref_outputs
set_output_delay {*}$at_ref -min 0.0 $ref_outputs
set at_div [at_mean_arrival clk_div]
set_output_delay {*}$at_div -max 7.0 [get_ports ref_lost]
set_output_delay {*}$at_div -min 0.0 [get_ports ref_lost]

# asynchronous ports
set async_inputs [get_ports {lo hi rst_n pg en}]
set_input_delay 0.0 -clock clk_ref $async_inputs
set_output_delay 0.0 -clock clk_ref [get_ports ring_en]

# lo and hi enter two-flop synchronisers and rst_n, pg and en the reset synchronisers' clears,
# and pg and en also gate ring_en directly, so each keeps a bound on its delay and no hold check
set_max_delay 3.0 -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs
set_max_delay 3.0 -ignore_clock_latency -to [get_ports ring_en]
set_false_path -hold -to [get_ports ring_en]

# the reference divided by 4 is sampled on clk_div by the watchdog's synchroniser
set_max_delay 5.0 -ignore_clock_latency -from [get_clocks clk_ref] -to [get_clocks clk_div]
set_false_path -hold -from [get_clocks clk_ref] -to [get_clocks clk_div]

# ref_lost enters ref_lost_sync and releases window_reset through its synchroniser
set_max_delay 5.0 -ignore_clock_latency -from [get_cells {watchdog.ref_lost*}] -to [get_clocks clk_ref]
set_false_path -hold -from [get_cells {watchdog.ref_lost*}] -to [get_clocks clk_ref]

# The Gray count is sampled by div4_sync. These bounds keep both trees' latencies, so every bit
# reaches its sampling flop between 1.0 ns before and 2.0 ns after that flop's clk_ref edge, and
# the bus skew stays under one div4 period.
set_max_delay 2.0 -from [get_clocks div4] -to [get_clocks clk_ref]
set_min_delay -1.0 -from [get_clocks div4] -to [get_clocks clk_ref]

# The phase pattern samples clk_div on both clk_ref edges. These bounds keep the clk_ref insertion
# delay within about 1 ns of clk_div's arrival at the samplers, inside the 1.5 ns between a
# reference edge and a clk_div edge at the ends of the control window (30 degrees at 56 MHz).
set phase_samplers [get_pins {div_rise_sync.first*/D div_fall_sync.first*/D}]
set_max_delay 1.0 -from [get_ports clk_div] -to $phase_samplers
set_min_delay -1.0 -from [get_ports clk_div] -to $phase_samplers
