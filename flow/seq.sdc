current_design seq

# clock
# CLK reaches the registers only through u_clkin (and2b, held low by PD) and, for the
# state, latched SEL and counter, through the clock gate u_cg (dlclkp). Both are timed
# as part of the propagated clock, and the dlclkp's GATE setup and hold are its own.
create_clock -name clk -period 100 [get_ports CLK]
set_clock_uncertainty -setup 0.5 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]

# derate
set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late -cell_delay -net_delay 1.05

# drivers and loads
# ENA carries the conveyor's 0.5 pF wake-up boost capacitor, each ENF the gates of one
# force switch (about 0.13 pF), and each ENS and ENL the gates of a small switch that
# carries no current, each with its route.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.15 [get_ports {ENF0 ENF1 ENF2 ENF3}]
set_load 0.05 [get_ports {ENS0 ENS1 ENS2 ENS3 ENL}]
set_load 0.6 [get_ports ENA]
set_load 0.05 [get_ports READY]

# outputs settle within half a cycle
set_output_delay -max 50 -clock clk [all_outputs]
set_output_delay -min 0 -clock clk [all_outputs]

# asynchronous inputs
# PD and SEL come from outside the clock's domain and enter the two-flop synchronisers
# rst_q, sel_m and sel_s, so a 10 ns bound replaces setup and recovery at the registers
# and hold does not apply. The input delay only gives the paths a start. The path from
# SEL to READY, which drops READY at once, is timed within the outputs' half cycle. PD
# also holds u_clkin, whose gating check stays. A release of PD while CLK is high
# shortens the first high phase of clk_pd, and only rst_q sees it, because every other
# register stays in reset until rst_q has taken two edges.
set_input_delay 0 -clock clk [get_ports {PD SEL0 SEL1}]
set_max_delay 10 -ignore_clock_latency -from [get_ports {PD SEL0 SEL1}] \
  -to [concat [all_registers -data_pins] [all_registers -async_pins]]
set_false_path -hold -from [get_ports {PD SEL0 SEL1}]
