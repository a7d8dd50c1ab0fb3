# ctrl setup check at the slow corner

# Read the slow library and the synthesised netlist
set lib $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
read_liberty $lib
read_verilog $::env(CTRL_OUT)/ctrl_synth.v
link_design ctrl

# Clock the logic at the reference rate and div_out at 133 MHz
# div_out reaches 133 MHz only at band 0 with N = 8, the fastest ring that
# BAND can select. The domains meet only through Gray-coded captures.
create_clock -name clk -period 20 [get_ports clk]
create_clock -name div_out -period 7.5 [get_ports div_out]
set_clock_groups -asynchronous -group clk -group div_out
set_input_delay 2 -clock clk [delete_from_list [all_inputs] [get_ports {clk div_out}]]
set_output_delay 2 -clock clk [all_outputs]

# Report setup only
# The reset net is left unbuffered by synthesis, so recovery checks wait
# for the placed netlist and are cut here.
set_false_path -to [get_pins */RESET_B]
set_false_path -to [get_pins */SET_B]
report_checks -path_delay max -group_path_count 3 -format end
set worst [sta::worst_slack_cmd max]
puts [format "ctrl_setup_slack_ns = %.3f" [expr {$worst * 1e9}]]
exit
