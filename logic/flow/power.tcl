# power of the routed logic at the typical corner, for benches/flow.py
read_liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
read_db $::env(RESULTS_DIR)/6_final.odb
read_spef $::env(RESULTS_DIR)/6_final.spef

# in lock fbclk runs at the reference rate, 50 MHz
create_clock -name ref_clk -period 20.0 [get_ports ref_clk]
create_clock -name fbclk -period 20.0 [get_ports fbclk]
set_propagated_clock [all_clocks]

# every data input toggles once in ten reference cycles, and that activity is propagated through the logic
set_power_activity -input -activity 0.1

report_power -digits 6 > $::env(REPORTS_DIR)/6_power_tt.rpt
