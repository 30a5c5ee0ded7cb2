read_liberty $::env(TYPICAL_LIB)
read_db $::env(RESULTS_DIR)/6_final.odb
read_spef $::env(RESULTS_DIR)/6_final.spef

# clocks at a 50 MHz reference, locked at 800 MHz
create_clock -name clk_ref -period 20.0 [get_ports clk_ref]
create_clock -name div4 -period 5.0 [get_ports div4]
create_clock -name clk_div -period 20.0 [get_ports clk_div]
set_propagated_clock [all_clocks]

# data inputs
set_power_activity -input -activity 0.1 -clock clk_ref

report_power -digits 6 > $::env(REPORTS_DIR)/6_power_tt.rpt
