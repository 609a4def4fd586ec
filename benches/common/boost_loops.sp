* Boost loops of the channel in the gain range loop_range, each broken between its OTA output and the M2 gate
.include ../../ip/leaquad.spice
.include ../fixtures/ibias.sp
.include ../fixtures/electrode.sp
.include ../fixtures/excitation.sp
.include ../fixtures/adc_load.sp
.include ../fixtures/select.sp
.include ../fixtures/pins.sp

V_supply VDD 0 {vdd}
V_lo_high lo_high 0 {vdd}

* one whole channel a loop, LO held through the drivers' 50 Ohm
* The loop closes through the sense switch of WE<pin>, or through TIE at EL with
* pin < 0. Every pin carries its wiring and pad, and EL carries nothing of the bench.
.subckt loop_channel EL WE0 VCM GATE BOOST GATE_R BOOST_R VDD lo_high pin=0
X_ibias VDD IBIAS ibias_source
X_dut VDD 0 IBIAS EL WE0 WE1 WE2 WE3 WE4 WE5 WE6 WE7 SW0 SW1 SW2 SW3 SW4 SW5 SW6 SW7 RANGE VCM LOIP LOIN LOQP LOQN VXP VXN VYP VYN GATE BOOST GATE_R BOOST_R VPARK VPARK leaquad_loops
X_range RANGE range_select range={loop_range} high={vdd}
X_adc VXP VXN VYP VYN adc_load
X_select SW0 SW1 SW2 SW3 SW4 SW5 SW6 SW7 electrode_select pin={pin} high={vdd}
X_pins WE0 WE1 WE2 WE3 WE4 WE5 WE6 WE7 VDD 0 electrode_pins
R_loip lo_high LOIP 50
R_loin LOIN 0 50
R_loqp lo_high LOQP 50
R_loqn LOQN 0 50
.ends loop_channel

* Tian's probe sits between BOOST, where the signal comes back (node A), and
* GATE, which drives the rest of the loop (node B).

* main loop, WE0 selected on the electrode
X_e EL_E WE_E VCM_E GATE_E A_E GATE_RE GATE_RE VDD lo_high loop_channel pin=0
V_tian_e GATE_E A_E dc 0 ac 1
I_tian_e 0 A_E dc 0 ac 0
X_excitation_e DRIVE_E VCM_E excitation amplitude=0
X_cell_e DRIVE_E WE_E randles_before

* main loop, WE0 selected with the cartridge removed: its wiring and pad alone
X_w EL_W WE_W VCM_W GATE_W A_W GATE_RW GATE_RW VDD lo_high loop_channel pin=0
V_tian_w GATE_W A_W dc 0 ac 1
I_tian_w 0 A_W dc 0 ac 0

* main loop in the gap of a channel change: no pin selected, TIE closed
X_g EL_G WE_G VCM_G GATE_G A_G GATE_RG GATE_RG VDD lo_high loop_channel pin=-1
V_tian_g GATE_G A_G dc 0 ac 1
I_tian_g 0 A_G dc 0 ac 0

* replica loop, main loop closed through WE0 on the electrode
X_r EL_R WE_R VCM_R GATE_MR GATE_MR GATE_R A_R VDD lo_high loop_channel pin=0
V_tian_r GATE_R A_R dc 0 ac 1
I_tian_r 0 A_R dc 0 ac 0
X_excitation_r DRIVE_R VCM_R excitation amplitude=0
X_cell_r DRIVE_R WE_R randles_before


* KLU gave every printed figure of this bench to the last digit at the three
* corners and temperatures, in under half the CPU time.
.options klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12

op
let op_el_mv = 1000*(v(el_e) - v(vcm_e))
let op_we_pad_mv = 1000*(v(el_w) - v(vcm_w))
let op_gap_mv = 1000*(v(el_g) - v(vcm_g))
let op_replica_mv = 1000*(v(x_r.x_dut.x_core.el_r) - v(vcm_r))
let op_we_mv = 1000*(v(we_e) - v(vcm_e))
let op_we_open_mv = 1000*(v(we_w) - v(vcm_w))
let op_boost_main_v = v(a_e)
let op_boost_we_pad_v = v(a_w)
let op_boost_gap_v = v(a_g)
let op_boost_replica_v = v(a_r)
echo "op_el_mv = $&op_el_mv"
echo "op_we_pad_mv = $&op_we_pad_mv"
echo "op_gap_mv = $&op_gap_mv"
echo "op_replica_mv = $&op_replica_mv"
echo "op_we_mv = $&op_we_mv"
echo "op_we_open_mv = $&op_we_open_mv"
echo "op_boost_main_v = $&op_boost_main_v"
echo "op_boost_we_pad_v = $&op_boost_we_pad_v"
echo "op_boost_gap_v = $&op_boost_gap_v"
echo "op_boost_replica_v = $&op_boost_replica_v"
let op_el_worst = max(max(abs(op_el_mv), abs(op_we_pad_mv)), max(abs(op_gap_mv), abs(op_replica_mv)))
if op_el_worst gt 20
  echo "Error: EL is off VCM, a boost loop is not holding its input"
end
if max(abs(op_we_mv), abs(op_we_open_mv)) gt 20
  echo "Error: the selected WE pin is off VCM"
end
let op_boost_low = min(min(op_boost_main_v, op_boost_we_pad_v), min(op_boost_gap_v, op_boost_replica_v))
let op_boost_high = max(max(op_boost_main_v, op_boost_we_pad_v), max(op_boost_gap_v, op_boost_replica_v))
if op_boost_low lt 0.15 or op_boost_high gt v(vdd) - 0.15
  echo "Error: a boost output is within 0.15 V of a rail"
end

ac dec 40 100k 1g
wrdata tian_run1.txt v(a_e) v(a_w) v(a_g) v(a_r)

alter @v_tian_e[acmag] = 0
alter @v_tian_w[acmag] = 0
alter @v_tian_g[acmag] = 0
alter @v_tian_r[acmag] = 0
alter @i_tian_e[acmag] = 1
alter @i_tian_w[acmag] = 1
alter @i_tian_g[acmag] = 1
alter @i_tian_r[acmag] = 1
ac dec 40 100k 1g
wrdata tian_run2.txt i(v_tian_e) i(v_tian_w) i(v_tian_g) i(v_tian_r)

* CPU seconds of this run, for CI's budget
shell tclsh $ROOT/scripts/cpu_seconds.tcl
.endc
.end
