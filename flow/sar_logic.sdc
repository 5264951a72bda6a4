current_design sar_logic

set clk_period 1666.667

# clocks
create_clock -name clk -period $clk_period [get_ports clk]

# rdy rises once for each comparator firing, at most once a clk period, and is timed at the
# comparator's fastest, 1 ns after clk. That is the tight case for hold and removal. The
# crossings with clk keep about half a period against decisions of hundreds of ns. A single
# latency is used because the timer removes no common part of a min and max source latency.
create_clock -name rdy -period $clk_period [get_ports rdy]
set_clock_latency -source 1.0 [get_clocks rdy]

# edges from outside
# clk, rst_n and start arrive with 2 ns edges, rdy and cmp from the comparator's output inverters
set_input_transition 2.0 [get_ports {clk rst_n start}]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {rdy cmp}]

# comparator decision
# cmp settles at least 1 ns ahead of rdy's rising edge and holds until the comparator resets at
# the fall of clk, over a quarter period after rdy for any decision under 400 ns
set_input_delay -clock rdy -max [expr {$clk_period - 1.0}] [get_ports cmp]
set_input_delay -clock rdy -min [expr {$clk_period / 4}] [get_ports cmp]

# asynchronous inputs
# rst_n is asserted at any time and released through the two-register reset synchroniser
set_false_path -from [get_ports rst_n]

# start is taken through the two-register start synchroniser
set_false_path -from [get_ports start]

# code and done
# the core reads them on the next rising edge of clk, after its wiring and setup
set_output_delay -clock clk -max [expr {$clk_period / 2}] [get_ports {code[*] done}]
set_output_delay -clock clk -min 0.0 [get_ports {code[*] done}]

# dac and sampling controls
# d, trk and smp must settle within 20 ns of the clock edge that moves them, a small part of
# the dac's settling time; d moves on rdy and on convert_late's clear
set_max_delay 20.0 -from [get_clocks {clk rdy}] -to [get_ports {d[*] trk smp}]

# comparator clock
set_max_delay 20.0 -from [get_ports clk] -to [get_ports cmp_clk]

# loads
# one bit switch on each d line, all eleven on trk, with their wiring; code and done go to pins
set_load 0.015 [get_ports {d[*] smp cmp_clk}]
set_load 0.050 [get_ports trk]
set_load 0.010 [get_ports {code[*] done}]
