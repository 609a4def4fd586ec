* Leaquad TIA compression: 3 uA against 0.3 uA peak at 1 MHz into the selected pin WE0
.include common/tia.sp

.param input_a=0.3u
I_test 0 WE0 dc 0 sin(0 {input_a} 1meg)

* KLU gave the same figures as Sparse to five digits at tt_1v80_27C (tia_compression)
* and ff_1v90_85C (tia_range_low), at about 0.8 of the CPU time.
.options klu
* The LO is held, so the records are smooth sines: a 10 ns step limit gave
* 0.0884 dB at ff_1v90_85C, 85 C, against 0.0886 dB at 2 ns and 0.0887 dB at
* 20 ns, for a third of the CPU time of 2 ns.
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
tran 1n 12u 0 10n
let vout = v(x_dut.x_channel.tia_out) - v(x_dut.x_channel.ref)
wrdata small.txt vout

alterparam input_a = 3u
reset
tran 1n 12u 0 10n
let vout = v(x_dut.x_channel.tia_out) - v(x_dut.x_channel.ref)
wrdata large.txt vout

* CPU seconds of this run, for CI's budget
shell tclsh $ROOT/scripts/cpu_seconds.tcl
.endc
.end
