* Leaquad TIA input-referred current noise at 1 MHz at the selected pin WE0, 10 kOhm noiseless source
.include common/tia.sp

* the cell's own noise is excluded, so the source resistor is noiseless
E_buffer vcm_copy 0 VCM 0 1
R_source WE0 vcm_copy 10k noisy=0
I_test 0 WE0 dc 0 ac 1

.control
set num_threads=1
set el_node = x_dut.el
op
.include common/op_proof.ctl
.include common/pin_proof.ctl

noise v(x_dut.x_channel.tia_out, x_dut.x_channel.ref) I_test lin 1 1meg 1meg
setplot noise1
let inoise_1meg_pa = inoise_spectrum*1e12
echo "inoise_1meg_pa = $&inoise_1meg_pa"

* spectrum for the model bench and the datasheet; noise2 is its density plot
set wr_singlescale
set wr_vecnames
set numdgt=12
noise v(x_dut.x_channel.tia_out, x_dut.x_channel.ref) I_test dec 10 1k 10meg
setplot noise2
let inoise = inoise_spectrum
wrdata tia_noise.txt inoise

* CPU seconds of this run, for CI's budget
shell tclsh $ROOT/scripts/cpu_seconds.tcl
.endc
.end
