# shine_fsm on the bench's 100 MHz clock
current_design shine_fsm

set clk_period 10.0
set clk_io_pct 0.2

create_clock -name clk -period $clk_period [get_ports clk]

# TRIG, CMP, OVER, EXT_TRIG and MODE pass two flip-flops, so their delay is nominal.
# CMP also reaches TOT through one gate, and the release of RST_N is a recovery check.
set_input_delay [expr {$clk_period * $clk_io_pct}] -clock clk [all_inputs -no_clocks]
set_output_delay [expr {$clk_period * $clk_io_pct}] -clock clk [all_outputs]

# each control line drives a level_up input, about 4 um2 of hv gate
set_load 0.02 [all_outputs]
