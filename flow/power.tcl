# Supply current of the routed cal_ctrl at typical (tt, 25 C, 1.8 V): the flow's final design, SDC
# and RCX parasitics, OpenSTA's report_power, into REPORTS_DIR/6_power_tt.rpt.
# Activity assumed (vectorless):
#   CLK 1 MHz and TONE 1 MHz (clocks redefined at 1000 ns for this report only);
#   START one edge a millisecond (clock at 1e6 ns); the data inputs rst_n, hit and capsel at 0.1
#   transitions per 1 us CLK period (OpenSTA's default input activity, set here explicitly), which
#   OpenSTA propagates through the logic and the registers (vectorless: no simulation).
read_liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(RESULTS_DIR)/6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef
create_clock -name CLK -period 1000 [get_ports clk]
create_clock -name TONE -period 1000 [get_ports tone]
create_clock -name START -period 1e6 [get_ports start]
set_propagated_clock [all_clocks]
set_power_activity -input -activity 0.1 -clock CLK
set rpt $::env(REPORTS_DIR)/6_power_tt.rpt
set f [open $rpt w]
puts $f "== power tt 1.8 V: CLK 1 MHz, TONE 1 MHz, data 0.1 per CLK cycle"
close $f
report_power -digits 6 >> $rpt
