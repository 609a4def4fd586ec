# Yosys: leaquad_ctrl to a sky130hd netlist for the bench (functional
# simulation with the kit's cell models). Run from the project's root:
#   yosys -c logic/synth.tcl     (writes build/logic/leaquad_ctrl_syn.v)
yosys -import

set lib $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out build/logic
file mkdir $out

read_liberty -lib $lib
read_slang --top leaquad_ctrl logic/leaquad_spi.sv logic/leaquad_seq.sv logic/leaquad_ctrl.sv
synth -top leaquad_ctrl -flatten
dfflibmap -liberty $lib
abc -liberty $lib -dont_use *lpflow* -dont_use *probe*
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean -purge
check -assert
tee -o $out/synth_stat.txt stat -liberty $lib
write_verilog -noattr -noexpr $out/leaquad_ctrl_syn.v
