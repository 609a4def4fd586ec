* Leaquad VPARK buffer: loop gain with cells on the parked pins and with the cartridge removed
.include ../ip/leaquad.spice
.include fixtures/ibias.sp
.include fixtures/electrode.sp
.include fixtures/cal_resistor.sp
.include fixtures/excitation.sp
.include fixtures/adc_load.sp
.include fixtures/select.sp
.include fixtures/pins.sp

V_supply VDD 0 {vdd}
V_lo_high lo_high 0 {vdd}

* The whole channel with both boost loops closed, every select line low and the
* VPARK loop open between the buffer output (VPARK) and its inverting input (FB).
.subckt park_channel WE0 WE1 WE2 WE3 WE4 WE5 WE6 WE7 VCM VPARK FB VDD lo_high
X_ibias VDD IBIAS ibias_source
X_select SW0 SW1 SW2 SW3 SW4 SW5 SW6 SW7 electrode_select pin=-1 high={vdd}
X_pins WE0 WE1 WE2 WE3 WE4 WE5 WE6 WE7 VDD 0 electrode_pins
X_adc VXP VXN VYP VYN adc_load
R_loip lo_high LOIP 50
R_loin LOIN 0 50
R_loqp lo_high LOQP 50
R_loqn LOQN 0 50
X_dut VDD 0 IBIAS EL WE0 WE1 WE2 WE3 WE4 WE5 WE6 WE7 SW0 SW1 SW2 SW3 SW4 SW5 SW6 SW7 RANGE VCM LOIP LOIN LOQP LOQN VXP VXN VYP VYN GATE GATE GATE_R GATE_R VPARK FB leaquad_loops
X_range RANGE range_select range=0 high={vdd}
.ends park_channel

* Tian's probe sits between VPARK, where the signal comes back (node A), and
* FB, the buffer's inverting input (node B).

* cells on every parked pin: the 10 kOhm calibration resistor on WE0 and
* Randles cells before hybridization on the rest, on one excitation at VCM
X_c C0 C1 C2 C3 C4 C5 C6 C7 VCM_C A_C FB_C VDD lo_high park_channel
V_tian_c FB_C A_C dc 0 ac 1
I_tian_c 0 A_C dc 0 ac 0
X_excitation_c DRIVE_C VCM_C excitation amplitude=0
X_cal_c DRIVE_C C0 cal_resistor
X_cell_c1 DRIVE_C C1 randles_before
X_cell_c2 DRIVE_C C2 randles_before
X_cell_c3 DRIVE_C C3 randles_before
X_cell_c4 DRIVE_C C4 randles_before
X_cell_c5 DRIVE_C C5 randles_before
X_cell_c6 DRIVE_C C6 randles_before
X_cell_c7 DRIVE_C C7 randles_before

* cartridge removed: wiring and pad alone on every pin
X_o O0 O1 O2 O3 O4 O5 O6 O7 VCM_O A_O FB_O VDD lo_high park_channel
V_tian_o FB_O A_O dc 0 ac 1
I_tian_o 0 A_O dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12

op
let vpark_vcm_mv = 1000*(v(a_c) - v(vcm_c))
let vpark_open_mv = 1000*(v(a_o) - v(vcm_o))
let op_el_mv = 1000*(v(x_c.el) - v(vcm_c))
let op_vcm_v = v(vcm_c)
let buffer_ua = 1e6*abs(@m.x_c.x_dut.x_emux.xmt.msky130_fd_pr__pfet_01v8[id])
let tail_margin_v = v(vdd) - v(x_c.x_dut.x_emux.tail) - @m.x_c.x_dut.x_emux.xmt.msky130_fd_pr__pfet_01v8[vdsat]
echo "vpark_vcm_mv = $&vpark_vcm_mv"
echo "vpark_open_mv = $&vpark_open_mv"
echo "op_el_mv = $&op_el_mv"
echo "op_vcm_v = $&op_vcm_v"
echo "buffer_ua = $&buffer_ua"
echo "tail_margin_v = $&tail_margin_v"
if abs(vpark_vcm_mv) gt 20 or abs(vpark_open_mv) gt 20
  echo "Error: VPARK is off VCM, the buffer is not holding it"
end
if abs(op_el_mv) gt 20
  echo "Error: EL is off VCM, the boost loop is not holding it"
end
if tail_margin_v lt 0.05
  echo "Error: the buffer's tail source is near the triode region"
end

ac dec 40 10 1g
wrdata tian_run1.txt v(a_c) v(a_o)

alter @v_tian_c[acmag] = 0
alter @v_tian_o[acmag] = 0
alter @i_tian_c[acmag] = 1
alter @i_tian_o[acmag] = 1
ac dec 40 10 1g
wrdata tian_run2.txt i(v_tian_c) i(v_tian_o)

* CPU seconds of this run, for CI's budget
shell tclsh $ROOT/scripts/cpu_seconds.tcl
.endc
.end
