# kw_ctrl constraints

current_design kw_ctrl

set clk_period 20.0
set vco_period 3.0
set io_delay [expr {0.2 * $clk_period}]

# Clocks
create_clock -name clk -period $clk_period [get_ports clk]
create_clock -name vco -period $vco_period [get_ports vco]

# The window flag goes into the VCO domain and the close flag comes back, each through a
# two-flop synchroniser. The count is sampled only after the close flag has crossed, so it
# is stable by then.
set_clock_groups -asynchronous -group [get_clocks clk] -group [get_clocks vco]

# Port drive and load
set data_inputs [get_ports {rst_n start win_cycles[*] fresh[*]}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $data_inputs
set_load 0.010 [all_outputs]

# Port delays
set_input_delay $io_delay -clock clk $data_inputs
set_output_delay $io_delay -clock clk [all_outputs]

# Derate
set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late -cell_delay -net_delay 1.05
