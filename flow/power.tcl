# ctrl power at 50 MHz

# Read the typical library and the synthesised netlist
set lib $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
read_liberty $lib
read_verilog $::env(CTRL_OUT)/ctrl_synth.v
link_design ctrl

# Clock the logic at the reference rate
create_clock -name clk -period 20 [get_ports clk]
set_input_delay 2 -clock clk [delete_from_list [all_inputs] [get_ports clk]]
set_output_delay 2 -clock clk [all_outputs]

# Every net toggles with the stated activity, once in ten clock periods by default.
# The loop in TRACK moves a few accumulator bits a period and the TDC inputs
# change every period, so 0.1 is a pessimistic average for this logic.
set activity $::env(CTRL_ACTIVITY)
set_power_activity -global -activity $activity -duty 0.5
set_power_activity -input -activity $activity -duty 0.5

# Report
report_power
set total [lindex [sta::design_power [sta::cmd_scene]] 3]
puts [format "ctrl_power_mw = %.4f" [expr {$total * 1e3}]]
exit
