# ----------------------------------------------------------------------------
# constraint.sdc  rowmix timing, one clock on the port clk
# ----------------------------------------------------------------------------
create_clock -name clk -period 10 [get_ports clk]
set_input_delay  2 -clock clk [all_inputs -no_clocks]
set_output_delay 2 -clock clk [all_outputs]
