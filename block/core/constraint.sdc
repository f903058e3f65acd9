# rodivo_core: the 3.2 GHz input clock of the prescaler (the top of the band, 2.95 to 3.20 GHz)
current_design rodivo_core

set clk_period 0.3125
create_clock -name clk_in -period $clk_period [get_ports clk_in]
set_clock_uncertainty 0.010 [get_clocks clk_in]
set_input_transition 0.030 [get_ports clk_in]

# mc is the test path's mode pin, set from outside the die and static while the divider counts:
# it has no timing to clk_in
set_input_transition 0.070 [get_ports mc]
set_false_path -from [get_ports mc]

# div_out and core_out are divided clocks brought out to test pads, where their frequency is
# measured and no register captures them, so they have no timing to clk_in
set_load 0.005 [get_ports {div_out core_out}]
set_false_path -to [get_ports {div_out core_out}]

# the channel code is static while the prescaler counts
set_input_transition 0.070 [get_ports {code[*]}]
set_false_path -from [get_ports {code[*]}]

# the counters step on core_out, whose shortest period is seven input periods (a divide-by-7 core
# cycle); the core's own loop (CKO, stage 2 and the NAND2 into stage 1's MC) is clocked at stage 1's
# decision edges, which no periodic clock describes, so the core bench judges it instead
create_clock -name core_out -period [expr {7 * $clk_period}] [get_pins core_buf/Y]
set_clock_groups -asynchronous -group [get_clocks clk_in] -group [get_clocks core_out]

# fout and div_sel go to test pads like core_out
set_load 0.005 [get_ports {fout div_sel}]
set_false_path -to [get_ports {fout div_sel}]
