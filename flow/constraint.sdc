# cal_ctrl: constraints for the stock flow (flow/config.mk), sky130hd, times in ns.
current_design cal_ctrl

# CLK: the slow clock, 1 MHz (+-10 %): timed at 1000 ns, ample for a small state machine
create_clock -name CLK -period 1000 [get_ports clk]
# TONE: the slope control's square wave, up to ~3.3 MHz; divided by 8 in its own domain
create_clock -name TONE -period 300 [get_ports tone]
# START: clocks its own catch flop (req); a strobe, timed at the CLK rate
create_clock -name START -period 1000 [get_ports start]

# The three domains meet only through two-flop synchronisers (ttog -> tog_s, req -> req_s) and
# the acknowledge, which clears the START flop asynchronously (ack -> req): no timed path between them.
set_clock_groups -asynchronous -group {CLK} -group {TONE} -group {START}

# Propagated clocks once the tree is built (post-CTS hook sets ::clock_tree_built)
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# Ports against CLK, 20 % of the period each side: hit and capsel are synchronised (hit_s, cap_s),
# the outputs drive the detector and the DAC, both slow analog blocks
set_input_delay  200 -clock CLK [get_ports {hit capsel}]
set_output_delay 200 -clock CLK [all_outputs]

# RST_N: asserted asynchronously; released through rst_m/rst_s in CLK. In TONE and START it clears
# the divider and the catch flop, whose first count after release is not used: no timed path from it.
set_false_path -from [get_ports rst_n]

# 5 % on cells and nets, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05
