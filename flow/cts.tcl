# repair_clock_inverters replaces the inverter behind the divider, and with it the pin that
# carries clk_word. A buffer is put behind that inverter first and clk_word moved onto it, so the
# tree is built from the buffer.
set word_root_pin [get_property [get_clocks clk_word] sources]
set word_root [insert_buffer -net [get_nets -of_objects $word_root_pin] \
                 -buffer_cell BUFx4f_ASAP7_75t_R -buffer_name word_clock_root]
set word_root_out [get_pins -of_objects $word_root -filter "direction == output"]
create_generated_clock -name clk_word -source [get_ports clk_div] -divide_by 2 $word_root_out

# the tree builder skips a net that already drives a buffer the resizer added (CTS-0105), such
# as this root and the port buffer of clk_word, so they are marked as netlist cells
[sta::sta_to_db_inst $word_root] setSourceType NETLIST
foreach iterm [[sta::sta_to_db_net [get_nets -of_objects $word_root_out]] getITerms] {
  if { [[$iterm getInst] getSourceType] eq "TIMING" } {
    [$iterm getInst] setSourceType NETLIST
  }
}
