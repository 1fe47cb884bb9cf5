###############################################################################
# Created by write_sdc
###############################################################################
current_design herzlock_ctrl
create_clock -name clk -period 8.0000 [get_ports {clk}]
set_clock_groups -name domains -asynchronous \
-allow_paths \
 -group [get_clocks {clk}]\
 -group [get_clocks {cnt_clk}]
set_timing_derate -early 0.9500
set_timing_derate -late -cell_delay 1.0500
set_timing_derate -late -net_delay 1.0700
