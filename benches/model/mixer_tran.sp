* Leaquad model parameters: mixer conversion gain and offset with the LO running
* Both LO buffers take the I pair, so that the I and Q mixers see the same
* in-phase input and each reading gives both conversion gains.
.include ../fixtures/ibias.sp
.include ../fixtures/lo_pairs.sp
.include ../fixtures/adc_load.sp

.param tia_out_v=1.33 input_v=0 lo_period=1u

* Same step limits as the channel benches, which need them at the LO buffers' edges
.options trtol=1

V_supply VDD 0 {vdd}
X_ibias VDD IBIAS ibias_source
X_bias IBIAS VCM NB_SINK PB_SRC PB_TAIL IMIX_I IMIX_Q VDD 0 PB bias
X_lo LOIP LOIN LOQP LOQN lo_pairs period={lo_period} high={vdd} edge=5n
X_lo_i LOIP LOIN GATE_IP GATE_IN VDD 0 lo_buffer
X_lo_q LOIP LOIN GATE_QP GATE_QN VDD 0 lo_buffer
X_mixer_i TIA_OUT REF GATE_IP GATE_IN VXP VXN VDD 0 IMIX_I mixer
X_mixer_q TIA_OUT REF GATE_QP GATE_QN VYP VYN VDD 0 IMIX_Q mixer
X_adc VXP VXN VYP VYN adc_load

* Input sine in phase with LO I, at the TIA's output level, through 1 kOhm as
* in mixer_ac.sp. 0.2 V is about the calibration swing at TIA_OUT (3 uA into
* 70 kOhm), so the gain includes the compression that calibration sees.
V_input input 0 sin({tia_out_v} {input_v} {1/lo_period})
R_input input TIA_OUT 1k
V_ref ref_level 0 {tia_out_v}
R_ref ref_level REF 1k

* wire estimates, as in the channel
Cw_tia_out TIA_OUT 0 20f
Cw_ref REF 0 20f
Cw_imix_i IMIX_I 0 15f
Cw_imix_q IMIX_Q 0 15f
Cw_lo_i LOIP 0 10f
Cw_lo_ib LOIN 0 10f
Cw_gate_ip GATE_IP 0 3f
Cw_gate_in GATE_IN 0 3f
Cw_gate_qp GATE_QP 0 3f
Cw_gate_qn GATE_QN 0 3f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12

* 20 us: the outputs settle with tau near 2 us, then the last 5 cycles are read
alterparam input_v = 0
reset
save vxp vxn vyp vyn input ref_level
tran 2n 20u 0 4n
let vx = v(vxp) - v(vxn)
let vy = v(vyp) - v(vyn)
let vin = v(input) - v(ref_level)
wrdata mixer_idle.txt vx vy vin
destroy all

alterparam input_v = 0.2
reset
save vxp vxn vyp vyn input ref_level
tran 2n 20u 0 4n
let vx = v(vxp) - v(vxn)
let vy = v(vyp) - v(vyn)
let vin = v(input) - v(ref_level)
wrdata mixer_signal.txt vx vy vin
destroy all
.endc
.end
