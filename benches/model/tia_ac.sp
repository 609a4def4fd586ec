* Leaquad model parameters: TIA transimpedance and input impedance against frequency
.include ../common/tia.sp

I_test 0 EL dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
save el vcm vdd x_dut.x_channel.tia_out x_dut.x_channel.ref x_dut.x_channel.x_core.el_r x_dut.gate x_dut.gate_r
op
.include ../common/op_proof.ctl

ac dec 20 10k 100meg
let zt = v(x_dut.x_channel.tia_out) - v(x_dut.x_channel.ref)
let zin = v(el)
wrdata tia_ac.txt zt zin
.endc
.end
