create_clock -name word_clk -period 12.8 [get_ports word_clk_i]

set demux_inputs [get_ports {qde_i[*] qdo_i[*] qee_i[*] qeo_i[*]}]
set port_inputs [get_ports {addr_i[*] wdata_i[*] we_i}]

# drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# demux outputs, captured on both edges of word_clk
# window from lane_long at tt, ss and ff in .ci/run on a clean clone of 5341231 (2026-12-21): the smallest
# word_setup_ps, 3226 at ff, and the smallest word_hold_ps, 2987 at ss
set_input_delay -clock word_clk -max [expr {6.400 - 3.226}] $demux_inputs
set_input_delay -clock word_clk -min 2.987 $demux_inputs
set_input_delay -clock word_clk -clock_fall -add_delay -max [expr {6.400 - 3.226}] $demux_inputs
set_input_delay -clock word_clk -clock_fall -add_delay -min 2.987 $demux_inputs

# register port and lane controls
# each synchronous port gets half the period outside the block, with zero minimum delay
set_input_delay -clock word_clk -max 6.4 $port_inputs
set_input_delay -clock word_clk -min 0.0 $port_inputs
set_output_delay -clock word_clk -max 6.4 [all_outputs]
set_output_delay -clock word_clk -min 0.0 [all_outputs]

# rst_ni is asserted asynchronously and released through the two flops of rx_reset_sync, so no path from
# the port is timed. Its input delay only keeps the port list complete. The synchroniser's output is timed
# as any register.
set_input_delay -clock word_clk 0.0 [get_ports rst_ni]
set_false_path -from [get_ports rst_ni]
