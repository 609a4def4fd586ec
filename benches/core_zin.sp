* Drawn TIA core: input impedance at 1 MHz in the channel, LO held
* The configuration lists only the drawn core, so the blocks around it
* come in as schematics here.
.include ../ip/bias.spice
.include ../ip/ref_filter.spice
.include ../ip/mixer.spice
.include ../ip/lo_buffer.spice
.include common/tia_el.sp

I_test 0 EL dc 0 ac 1

.control
set num_threads=1
set el_node = el
set input_node = el
save el vcm vdd x_dut.x_channel.tia_out x_dut.x_channel.ref x_dut.x_channel.x_core.el_r x_dut.gate x_dut.gate_r
op
.include common/op_proof.ctl

ac dec 40 10k 100meg
.include common/tia_ac_measure.ctl

* CPU seconds of this run, for CI's budget
shell tclsh $ROOT/scripts/cpu_seconds.tcl
.endc
.end
