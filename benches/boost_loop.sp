* Leaquad boost loops: loop gain of each loop, broken at its OTA output
* The break point lies inside tia_core, so the loops are built here from its
* stage and OTA subcircuits, with the replica's EL capacitor as tia_core has it.
.include ../ip/tia_cg.spice
.include ../ip/boost_ota.spice
.include fixtures/ibias.sp
.include fixtures/electrode.sp
.include fixtures/excitation.sp

* Each loop has its own bias block, so the probes of one loop cannot reach
* another through the shared gate lines. The probe pair sits between the
* OTA output (loop_a) and the M2 gate, as Tian's method wants it.
V_supply VDD 0 {vdd}
V_lo_high lo_high 0 {vdd}

* main loop with the electrode
X_ibias_e VDD IBIAS_E ibias_source
X_bias_e IBIAS_E VCM_E NB_SINK_E PB_SRC_E PB_TAIL_E IMIX_I_E IMIX_Q_E VDD 0 bias
X_stage_e EL_E GATE_E OUT_E VDD 0 NB_SINK_E PB_SRC_E tia_cg
X_boost_e VCM_E EL_E LOOP_A_E VDD 0 PB_TAIL_E boost_ota
V_tian_e GATE_E LOOP_A_E dc 0 ac 1
I_tian_e 0 LOOP_A_E dc 0 ac 0
X_wiring_e EL_E el_wiring
X_excitation_e DRIVE_E VCM_E excitation amplitude=0
X_cell_e DRIVE_E EL_E randles_before
R_ref_e OUT_E REF_E 10meg
C_ref_e REF_E 0 1n
X_mixer_i_e OUT_E REF_E lo_high 0 VXP_E VXN_E VDD 0 IMIX_I_E mixer
X_mixer_q_e OUT_E REF_E lo_high 0 VYP_E VYN_E VDD 0 IMIX_Q_E mixer

* main loop with the cartridge removed: the 2 pF wiring alone at EL
X_ibias_o VDD IBIAS_O ibias_source
X_bias_o IBIAS_O VCM_O NB_SINK_O PB_SRC_O PB_TAIL_O IMIX_I_O IMIX_Q_O VDD 0 bias
X_stage_o EL_O GATE_O OUT_O VDD 0 NB_SINK_O PB_SRC_O tia_cg
X_boost_o VCM_O EL_O LOOP_A_O VDD 0 PB_TAIL_O boost_ota
V_tian_o GATE_O LOOP_A_O dc 0 ac 1
I_tian_o 0 LOOP_A_O dc 0 ac 0
X_wiring_o EL_O el_wiring
R_ref_o OUT_O REF_O 10meg
C_ref_o REF_O 0 1n
X_mixer_i_o OUT_O REF_O lo_high 0 VXP_O VXN_O VDD 0 IMIX_I_O mixer
X_mixer_q_o OUT_O REF_O lo_high 0 VYP_O VYN_O VDD 0 IMIX_Q_O mixer

* replica loop
X_ibias_r VDD IBIAS_R ibias_source
X_bias_r IBIAS_R VCM_R NB_SINK_R PB_SRC_R PB_TAIL_R IMIX_I_R IMIX_Q_R VDD 0 bias
X_stage_r EL_R GATE_R OUT_R VDD 0 NB_SINK_R PB_SRC_R tia_cg
X_boost_r VCM_R EL_R LOOP_A_R VDD 0 PB_TAIL_R boost_ota
V_tian_r GATE_R LOOP_A_R dc 0 ac 1
I_tian_r 0 LOOP_A_R dc 0 ac 0
X_el_r EL_R 0 sky130_fd_pr__cap_mim_m3_1 w=31 l=31
X_ref_r OUT_R REF_R 0 ref_filter
R_imix_i_r IMIX_I_R 0 70k
R_imix_q_r IMIX_Q_R 0 70k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12

op
let op_el_mv = 1000*(v(el_e) - v(vcm_e))
let op_open_mv = 1000*(v(el_o) - v(vcm_o))
let op_replica_mv = 1000*(v(el_r) - v(vcm_r))
let op_boost_main_v = v(loop_a_e)
let op_boost_open_v = v(loop_a_o)
let op_boost_replica_v = v(loop_a_r)
echo "op_el_mv = $&op_el_mv"
echo "op_open_mv = $&op_open_mv"
echo "op_replica_mv = $&op_replica_mv"
echo "op_boost_main_v = $&op_boost_main_v"
echo "op_boost_open_v = $&op_boost_open_v"
echo "op_boost_replica_v = $&op_boost_replica_v"
if abs(op_el_mv) gt 20 or abs(op_open_mv) gt 20 or abs(op_replica_mv) gt 20
  echo "Error: EL is off VCM, a boost loop is not holding its input"
end
let op_boost_low = min(min(op_boost_main_v, op_boost_open_v), op_boost_replica_v)
let op_boost_high = max(max(op_boost_main_v, op_boost_open_v), op_boost_replica_v)
if op_boost_low lt 0.15 or op_boost_high gt v(vdd) - 0.15
  echo "Error: a boost output is within 0.15 V of a rail"
end

ac dec 40 1k 1g
wrdata tian_run1.txt v(loop_a_e) v(loop_a_o) v(loop_a_r)

alter @v_tian_e[acmag] = 0
alter @v_tian_o[acmag] = 0
alter @v_tian_r[acmag] = 0
alter @i_tian_e[acmag] = 1
alter @i_tian_o[acmag] = 1
alter @i_tian_r[acmag] = 1
ac dec 40 1k 1g
wrdata tian_run2.txt i(v_tian_e) i(v_tian_o) i(v_tian_r)
.endc
.end
