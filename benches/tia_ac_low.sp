* Leaquad TIA in the low range: transimpedance, bandwidth and input impedance at the selected pin WE0
.include common/tia.sp

I_test 0 WE0 dc 0 ac 1

.control
set num_threads=1
set el_node = x_dut.el
set input_node = we0
save we0 vcm vdd x_dut.el x_dut.x_channel.tia_out x_dut.x_channel.ref x_dut.x_channel.x_core.el_r x_dut.gate x_dut.gate_r
alterparam range = 1
reset
op
.include common/op_proof.ctl
.include common/pin_proof.ctl

ac dec 40 10k 100meg
.include common/tia_ac_measure.ctl

* complex records for the model bench and the datasheet
set wr_singlescale
set wr_vecnames
set numdgt=12
let zt = v(x_dut.x_channel.tia_out) - v(x_dut.x_channel.ref)
let zin = v(we0)
wrdata tia_ac.txt zt zin

* CPU seconds of this run, for CI's budget
shell tclsh $ROOT/scripts/cpu_seconds.tcl
.endc
.end
