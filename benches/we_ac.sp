* Leaquad at a selected WE pin: input impedance, and current into EL from parked cells
.include common/tia.sp

* WE0 is selected and carries only its wiring and pad. Seven 10 kOhm cells sit on
* the parked pins, all on one 30 mV excitation at VCM through 50 Ohm. EL keeps the
* TIA harness's 2 pF, which the channel behind the multiplexer does not have, so
* its figures can differ a little from those of the channel in use.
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
set el_node = el
alterparam select = 0
reset
save el we0 we1 vcm vdd x_dut.x_channel.tia_out x_dut.x_channel.ref x_dut.x_channel.x_core.el_r x_dut.gate x_dut.gate_r
op
.include common/op_proof.ctl
let op_we_mv = 1000*(v(we0) - v(vcm))
let op_parked_mv = 1000*(v(we1) - v(vcm))
echo "op_we_mv = $&op_we_mv"
echo "op_parked_mv = $&op_parked_mv"
if abs(op_we_mv) gt 20
  echo "Error: the selected WE pin is off VCM"
end

* parked cells on the excitation
alter @v_drive[acmag] = 30m
ac lin 1 1meg 1meg
let parked_out = v(x_dut.x_channel.tia_out) - v(x_dut.x_channel.ref)

* 1 A into the selected pin
alter @v_drive[acmag] = 0
alter @i_test[acmag] = 1
ac lin 1 1meg 1meg
let zt_we = v(x_dut.x_channel.tia_out) - v(x_dut.x_channel.ref)
let zin_we = v(we0)

let zt_we_1meg_dbohm = db(zt_we)
let zin_we_1meg_ohm = mag(zin_we)
let parked_el_pa = 1e12*mag(ac1.parked_out)/mag(zt_we)
echo "zt_we_1meg_dbohm = $&zt_we_1meg_dbohm"
echo "zin_we_1meg_ohm = $&zin_we_1meg_ohm"
echo "parked_el_pa = $&parked_el_pa"
.endc
.end
