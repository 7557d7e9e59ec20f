current_design mapid_ctrl

# reference: 50 MHz
set ref_period 20.0
create_clock -name ref_clk -period $ref_period [get_ports ref_clk]

# fbclk at its fastest: the ring's bounded maximum, 1974.1 MHz at ff_cold (vco bench, schematic), over
# N = 14 is 141.0 MHz (7.09 ns); timed at 7.0 ns
set fb_period 7.0
create_clock -name fbclk -period $fb_period [get_ports fbclk]

# the clocks have no phase relation: every crossing goes through sync's two flops, and count's value is
# taken only after its window closed and the fbclk side acknowledged through sync. The reset crosses into the
# fbclk domain only at reset_sync's two flops, whose release is taken again on fbclk; every other fbclk flop
# is reset from reset_sync's output, so its recovery and removal are timed against fbclk
set_clock_groups -asynchronous -group [get_clocks ref_clk] -group [get_clocks fbclk]

# reference jitter and the ring's jitter are a few ps; the rest is margin
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# 5 % on every cell and net delay, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# the analog core's pins and the bus lie beside the block: a small driver, a short wire, a few gates of load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.010 [all_outputs]
set_max_fanout 16 [current_design]

# inputs: launched by flops or latches at the given ref_clk edge, valid within 30 % of the period; rst_n is
# released by a synchroniser on REF outside the block, which times the reference domain's recovery and removal
set io_max [expr 0.3 * $ref_period]
set rise_inputs [get_ports {rst_n sel we addr[*] wdata[*] vc_low vc_high}]
set_input_delay -clock ref_clk -max $io_max $rise_inputs
set_input_delay -clock ref_clk -min 0.0 $rise_inputs
# comp_hi is retimed on the falling reference edge in ctrl_wincomp
set_input_delay -clock ref_clk -clock_fall -max $io_max [get_ports comp_hi]
set_input_delay -clock ref_clk -clock_fall -min 0.0 [get_ports comp_hi]

# outputs: 30 % of the period left to the analog core and the bus
set ref_outputs [get_ports {rdata[*] band[*] icp[*] kp[*] kd[*] win[*] vcsel[*] cp_en hold boost_en en lock}]
set_output_delay -clock ref_clk -max $io_max $ref_outputs
set_output_delay -clock ref_clk -min 0.0 $ref_outputs
# p and s leave on the falling reference edge
set_output_delay -clock ref_clk -clock_fall -max $io_max [get_ports {p[*] s}]
set_output_delay -clock ref_clk -clock_fall -min 0.0 [get_ports {p[*] s}]
# cp_en and lock are also gated by refmon's flag from the fbclk domain
set fb_io_max [expr 0.3 * $fb_period]
set_output_delay -clock fbclk -max $fb_io_max -add_delay [get_ports {cp_en lock}]
set_output_delay -clock fbclk -min 0.0 -add_delay [get_ports {cp_en lock}]
