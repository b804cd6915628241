current_design rx_top

# CLOCKS
# The word clock is the recovered clock divided by eight and the byte clock the
# same clock divided by four, so the word clock is stated as the byte clock
# divided by two.
create_clock -name ck250r -period 4.0 [get_ports ck250r]
create_generated_clock -name ck125r -source [get_ports ck250r] -divide_by 2 [get_ports ck125r]
create_clock -name ref_clk -period 8.0 [get_ports ref_clk]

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

set_input_delay -max 0.8 -clock ck250r [get_ports {deser_word[*]}]
set_input_delay -min 0.0 -clock ck250r [get_ports {deser_word[*]}]

set register_inputs [get_ports {reg_write reg_read reg_addr[*] reg_wdata[*]}]
set_input_delay -max 1.6 -clock ref_clk $register_inputs
set_input_delay -min 0.0 -clock ref_clk $register_inputs

set reference_outputs [get_ports {reg_rdata[*] trim_dat[*] trim_clk[*] delay_clk[*] delay_dat[*] \
    hyst_en rst_rx done fail fail_cause[*] state[*]}]
set_output_delay -max 1.6 -clock ref_clk $reference_outputs
set_output_delay -min 0.0 -clock ref_clk $reference_outputs

# CROSSINGS
# The recovered clocks are asynchronous to the reference. Error counts cross by
# handshake and the heartbeat and latch outputs by synchronisers, so each crossing
# keeps a bound of one reference period and no hold check.
set recovered [get_clocks {ck250r ck125r}]
set_max_delay 8.0 -ignore_clock_latency -from [get_clocks ref_clk] -to $recovered
set_max_delay 8.0 -ignore_clock_latency -from $recovered -to [get_clocks ref_clk]
set_false_path -hold -from [get_clocks ref_clk] -to $recovered
set_false_path -hold -from $recovered -to [get_clocks ref_clk]

# The latch outputs are asynchronous and are only read through synchronisers.
set_max_delay 8.0 -from [get_ports {latch_dat latch_clk}]
set_false_path -hold -from [get_ports {latch_dat latch_clk}]
