current_design herzlock_ctrl

# CLOCKS
# The band search counts cnt_clk at every code, up to 19.5 GHz / 128 at the top band, so
# cnt_clk is timed at 20 GHz / 128 rather than at its 125 MHz in lock.
set period     8.0
set cnt_period 6.4

create_clock -name clk     -period $period     [get_ports clk]
create_clock -name cnt_clk -period $cnt_period [get_ports cnt_clk]
set_clock_uncertainty -setup 0.20 [all_clocks]
set_clock_uncertainty -hold  0.05 [all_clocks]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# DERATES
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late  -cell_delay 1.05
set_timing_derate -early -net_delay  0.95
set_timing_derate -late  -net_delay  1.05

# PORT LOADS
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# PORT DELAYS
# Counted from the tree's mean arrival once it is built (POST_CTS_TCL reads this file again).
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set reg_inputs [get_ports {reg_we reg_addr[*] reg_wdata[*]}]
set_input_delay  {*}$outside -max 3.2 $reg_inputs
set_input_delay  {*}$outside -min 0.1 $reg_inputs
set_output_delay {*}$outside -max 3.2 [all_outputs]
set_output_delay {*}$outside -min 0.1 [all_outputs]

# CLOCK DOMAIN CROSSINGS
# The groups keep -allow_paths, so a crossing that is not listed below stays timed across the
# domains and fails, rather than passing unseen.
set_clock_groups -asynchronous -allow_paths -name domains \
  -group [get_clocks clk] -group [get_clocks cnt_clk]

# Synchronisers' first stages in freq_count, each bounded to the faster period and freed of
# hold: the window into win_s1 and open_c, the acknowledge into ack_s1 and the reset release
# into rc1 and rc2 (clk to cnt_clk); the request into req_s1, the in-window flag into open_s1,
# and the count into m, which the request's two flops hold stable (cnt_clk to clk).
set to_cnt [get_pins {u_count.win_s1*/D u_count.open_c*/D u_count.ack_s1*/D
                      u_count.rc1*/RESET_B u_count.rc2*/RESET_B}]
set to_clk [get_pins {u_count.req_s1*/D u_count.open_s1*/D u_count.m[*/D}]
set_max_delay $cnt_period -ignore_clock_latency -from [get_clocks clk] -to $to_cnt
set_false_path -hold -from [get_clocks clk] -to $to_cnt
set_max_delay $cnt_period -ignore_clock_latency -from [get_clocks cnt_clk] -to $to_clk
set_false_path -hold -from [get_clocks cnt_clk] -to $to_clk

# The peak detector's amp_hi: a level of the analog with no clock, into amp_s1 and amp_s2.
set_max_delay $period -ignore_clock_latency -from [get_ports amp_hi] -to [get_pins {amp_s1*/D}]
set_false_path -hold -from [get_ports amp_hi]

# Reset: asserted asynchronously, released through rs1 and rs2.
set_max_delay $cnt_period -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
