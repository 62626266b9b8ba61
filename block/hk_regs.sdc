# ============================================================================
# hk_regs.sdc               timing constraints of the housekeeping block
# ============================================================================

# 50 MHz leaves margin at ss, where clock-to-Q is about 1 ns.
create_clock -name clk -period 20.0 [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]

# slice_buf_x2 is sized for eight flip-flop clock pins, and CTS takes its
# leaf fanout from this limit.
set_max_fanout 8 [current_design]

set_input_delay  4.0 -clock clk [get_ports {sdi we}]
set_output_delay 4.0 -clock clk [get_ports {sdo cfg[*]}]
set_input_transition 0.463 [all_inputs]
set_load 0.0022 [all_outputs]
