# CLOCK
create_clock -name enc_clk -period 8.0 [get_ports clk]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# THERMOMETER WINDOW
# Earliest and latest change of therm after an enc_clk edge at the clk port.
# These are provisional transistor-level figures of the Vernier latches and
# are to be replaced by measured ones.
set therm_earliest_ns 0.4
set therm_latest_ns 6.2 ;# settled 1.8 ns ahead of the capture edge

# The window counts from enc_clk at the port, not from the registers, because
# the latches are not clocked by this tree. Insertion delay is therefore
# charged to hold.
set_input_delay -clock enc_clk -min $therm_earliest_ns [get_ports {therm[*]}]
set_input_delay -clock enc_clk -max $therm_latest_ns [get_ports {therm[*]}]

# RESET
# rst is pd and arrives asynchronously. clockgen holds enc_clk while pd is
# high, so a release near an edge is unlikely, but recovery and removal are
# still checked against a release anywhere in the first half period.
set_input_delay -clock enc_clk -min 0.0 [get_ports rst]
set_input_delay -clock enc_clk -max 4.0 [get_ports rst]

# OUTPUTS
set_output_delay -clock enc_clk 2.0 [get_ports {code[*]}]
set_load 0.010 [get_ports {code[*]}]

# DRIVERS
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]

# DERATE
set_timing_derate -cell_delay -net_delay -early 0.95
set_timing_derate -cell_delay -net_delay -late 1.05
