current_design tx_top

# CLOCKS
# Both clocks come from one divider chain on the 1 GHz clock, so the word clock is
# stated as the 250 MHz clock divided by two.
create_clock -name ck250t -period 4.0 [get_ports ck250t]
create_generated_clock -name ck125t -source [get_ports ck250t] -divide_by 2 [get_ports ck125t]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# DERATES
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -late 1.05 -net_delay

# PORTS
set_driving_cell -lib_cell sg13g2_buf_4 [all_inputs]
set_load 0.010 [all_outputs]

# The power-on reset is asserted asynchronously and released through the
# synchronisers of each clock, so only the registers behind them are timed.
set_false_path -from [get_ports rst_n]

set_output_delay -max 0.8 -clock ck250t [get_ports {ser_word[*]}]
set_output_delay -min 0.0 -clock ck250t [get_ports {ser_word[*]}]
set_output_delay -max 1.6 -clock ck125t [get_ports {en_clk en_data}]
set_output_delay -min 0.0 -clock ck125t [get_ports {en_clk en_data}]
