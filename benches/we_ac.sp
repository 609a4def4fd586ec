* Leaquad at a selected WE pin: input impedance, and current into EL from parked cells
.include common/tia.sp

* WE0 is selected and carries only its wiring and pad. Seven 10 kOhm cells sit on
* the parked pins, all on one 30 mV excitation at VCM through 50 Ohm.
E_buffer level 0 VCM 0 1
V_drive level drive_source dc 0 ac 0
R_source drive_source DRIVE 50
R_cell1 DRIVE WE1 10k
R_cell2 DRIVE WE2 10k
R_cell3 DRIVE WE3 10k
R_cell4 DRIVE WE4 10k
R_cell5 DRIVE WE5 10k
R_cell6 DRIVE WE6 10k
R_cell7 DRIVE WE7 10k
I_test 0 WE0 dc 0 ac 0

.control
set num_threads=1
set el_node = x_dut.el
save we0 we1 vcm vdd x_dut.el x_dut.x_channel.tia_out x_dut.x_channel.ref x_dut.x_channel.x_core.el_r x_dut.gate x_dut.gate_r
op
.include common/op_proof.ctl
.include common/pin_proof.ctl
let op_parked_mv = 1000*(v(we1) - v(vcm))
echo "op_parked_mv = $&op_parked_mv"

.include common/we_ac_measure.ctl

* CPU seconds of this run, for CI's budget
shell tclsh $ROOT/scripts/cpu_seconds.tcl
.endc
.end
