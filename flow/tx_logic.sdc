# times in ps, capacitances in fF

# capture window of ser16to4 (datasheet, section Capture window, bench ser16to4, schematic,
# nominal wire loads), the worst of the slow corners and of the fast corners:
#                            slow              fast
#   clk_div delay from ck0   50.1 (ss_hot)     33.9 (ff_hot)
#   capture setup time       33.2 (ss_hot)     19.8 (ff_hot)
#   capture hold time        30.1 (ss_cold)    58.4 (ff_cold)
# One SDC serves both corners of the flow, so it takes the larger figure of each row. The source
# latency shifts launch and capture of d[15:0] alike, and OpenSTA would take separate -min and
# -max latencies as early and late, which no single edge has.
set div_period 640
set div_latency 50.1
set capture_setup 33.2
set capture_hold 58.4

# clocks
create_clock -name clk_div -period $div_period [get_ports clk_div]
set_clock_latency -source $div_latency [get_clocks clk_div]
set_clock_uncertainty -setup 10 [get_clocks clk_div]
set_clock_uncertainty -hold 5 [get_clocks clk_div]

# the word clock is the divider's output. It is created on the gate that the divider register
# drives, because a generated clock on the register's own output stops the clock tree builder.
set word_clock_pin [get_pins -of_objects [get_nets clk_word] -filter "direction == output"]
create_generated_clock -name clk_word -source [get_ports clk_div] -divide_by 2 $word_clock_pin
set_clock_uncertainty -setup 10 [get_clocks clk_word]
set_clock_uncertainty -hold 5 [get_clocks clk_word]

# the 2:1 stage takes each word on the second clk_div edge after the word clock launched it, where
# the divided clock is low (ser2to1), so setup has two periods and hold is checked at the launch edge
set word_capture [get_cells {u_ser2to1.*}]
set_multicycle_path 2 -setup -from [get_clocks clk_word] -to $word_capture
set_multicycle_path 1 -hold -from [get_clocks clk_word] -to $word_capture

# on-chip variation, early and late on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R [all_inputs -no_clocks]
set_load 4 [all_outputs]

# d[15:0] to ser16to4, captured on the falling edge of clk_div at its pin
set data_ports [get_ports {d[*]}]
set_output_delay -clock clk_div -clock_fall -max $capture_setup $data_ports
set_output_delay -clock clk_div -clock_fall -min [expr {-$capture_hold}] $data_ports

# register bus of the switch ASIC, registered on clk_word at both ends with a third of the
# period left to the wires on each side
set bus_inputs [get_ports {bus_addr[*] bus_write bus_read bus_wdata[*]}]
set bus_outputs [get_ports {bus_rdata[*] fe_req fe_tag[*]}]
set_input_delay -clock clk_word -max 420 $bus_inputs
set_input_delay -clock clk_word -min 60 $bus_inputs
set_output_delay -clock clk_word -max 420 $bus_outputs
set_output_delay -clock clk_word -min 0 $bus_outputs

# static codes and the duty sensor controls to the analog lane, which are changed only while
# no data flow or the sensor waits, so they keep half a word period for their wires
set lane_outputs [get_ports {main[*] pre[*] post[*] pre_neg post_neg dcc0[*] dcc1[*] dcc2[*] dcc3[*] ds_sel[*] ds_chop ds_strobe}]
set_output_delay -clock clk_word -max 640 $lane_outputs
set_output_delay -clock clk_word -min 0 $lane_outputs

# ds_out comes from the sensor's comparator with no clock and rst from the chip, both into
# two-register synchronisers. They are referred to a virtual clock with no latency, a clk_div
# period bounds each path and hold is not checked.
create_clock -name async_inputs -period $div_period
set async_inputs [get_ports {ds_out rst}]
set_input_delay -clock async_inputs 0 $async_inputs
set_max_delay -ignore_clock_latency $div_period -from $async_inputs
set_false_path -hold -from $async_inputs
