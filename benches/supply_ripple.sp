* Leaquad supply ripple: VDD ripple at f_LO and 3 f_LO referred to the input at the selected pin WE0
.include common/tia.sp
.include fixtures/excitation.sp
.include fixtures/cal_resistor.sp

* WE0 on the calibration resistor, the load whose reading sets the gain. VDD
* carries the ripple into the channel and into the upper ESD diode of every pad.
X_excitation DRIVE VCM excitation amplitude=0
X_cal DRIVE WE0 cal_resistor
I_test 0 WE0 dc 0 ac 0

.control
set num_threads=1
set el_node = x_dut.el
set wr_singlescale
set wr_vecnames
set numdgt=12
save we0 vcm vdd x_dut.el x_dut.x_channel.tia_out x_dut.x_channel.ref x_dut.x_channel.x_core.el_r x_dut.gate x_dut.gate_r
op
.include common/op_proof.ctl
.include common/pin_proof.ctl

* 1 V of ripple on the supply pin, then 1 A into WE0, at f_LO and its harmonics
alter @v_supply[acmag] = 1
ac lin 3 1meg 3meg
let vout = v(x_dut.x_channel.tia_out) - v(x_dut.x_channel.ref)
wrdata ripple.txt vout

alter @v_supply[acmag] = 0
alter @i_test[acmag] = 1
ac lin 3 1meg 3meg
let vout = v(x_dut.x_channel.tia_out) - v(x_dut.x_channel.ref)
wrdata transimpedance.txt vout

* CPU seconds of this run, for CI's budget
shell tclsh $ROOT/scripts/cpu_seconds.tcl
.endc
.end
