* Leaquad force path: R_on of the selected force switches at EL's operating point
.include ../ip/leaquad.spice
.include fixtures/ibias.sp
.include fixtures/electrode.sp
.include fixtures/adc_load.sp
.include fixtures/select.sp
.include fixtures/pins.sp

V_supply VDD 0 {vdd}
X_ibias VDD IBIAS ibias_source
X_dut VDD 0 IBIAS WE0 WE1 WE2 WE3 WE4 WE5 WE6 WE7 SW0 SW1 SW2 SW3 SW4 SW5 SW6 SW7 RANGE VCM LOIP LOIN LOQP LOQN VXP VXN VYP VYN leaquad
X_range RANGE range_select range=0 high={vdd}
X_select SW0 SW1 SW2 SW3 SW4 SW5 SW6 SW7 electrode_select pin=0 high={vdd}
X_pins WE0 WE1 WE2 WE3 WE4 WE5 WE6 WE7 VDD 0 electrode_pins
X_adc VXP VXN VYP VYN adc_load

* LO held in one state through the drivers' 50 Ohm
V_lo_high lo_high 0 {vdd}
R_loip lo_high LOIP 50
R_loin LOIN 0 50
R_loqp lo_high LOQP 50
R_loqn LOQN 0 50

* The test current enters WE0 and leaves through the force path into the TIA.
* The sense path carries none, so WE0 - EL is the force path's drop alone.
I_test 0 WE0 dc 0 ac 0

.control
set num_threads=1
set el_node = x_dut.el
save we0 vcm vdd x_dut.el x_dut.x_channel.tia_out x_dut.x_channel.x_core.el_r x_dut.gate x_dut.gate_r x_dut.x_channel.x_emux.vgate
op
.include common/op_proof.ctl
let op_we_mv = 1000*(v(we0) - v(vcm))
let op_vgate_v = v(x_dut.x_channel.x_emux.vgate)
echo "op_we_mv = $&op_we_mv"
echo "op_vgate_v = $&op_vgate_v"
if abs(op_we_mv) gt 20
  echo "Error: the selected WE pin is off VCM"
end
if op_vgate_v lt v(vdd) - 0.1
  echo "Error: the switches' gate rail is more than 0.1 V below VDD"
end

* 1 A at 1 kHz, where the pin and wiring capacitances draw nothing
alter @i_test[acmag] = 1
ac lin 1 1k 1k
set we_node = we0
.include common/ron_measure.ctl

* CPU seconds of this run, for CI's budget
shell tclsh $ROOT/scripts/cpu_seconds.tcl
.endc
.end
