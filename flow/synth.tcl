# ctrl synthesis to sky130_fd_sc_hd

yosys -import
set lib $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out $::env(CTRL_OUT)

# Read and elaborate
read_slang rtl/ctrl.sv --top ctrl
hierarchy -check -top ctrl

# Map to generic logic
synth -top ctrl -flatten

# Map flops and logic to the kit's typical library
dfflibmap -dont_use *lpflow* -liberty $lib
abc -dont_use *lpflow* -liberty $lib
opt_clean -purge

# Report and write the netlist
tee -o $out/ctrl_synth_stat.txt stat -liberty $lib
write_verilog -noattr $out/ctrl_synth.v
