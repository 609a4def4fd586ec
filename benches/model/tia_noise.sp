* Leaquad model parameters: TIA input-referred current noise against frequency
.include ../common/tia.sp

* the cell's own noise is excluded, so the source resistor is noiseless
E_buffer vcm_copy 0 VCM 0 1
R_source EL vcm_copy 10k noisy=0
I_test 0 EL dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
op
.include ../common/op_proof.ctl

noise v(x_dut.x_channel.tia_out, x_dut.x_channel.ref) I_test dec 10 1k 10meg
setplot noise1
let inoise = inoise_spectrum
wrdata tia_noise.txt inoise
.endc
.end
