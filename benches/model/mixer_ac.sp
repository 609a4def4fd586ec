* Leaquad model parameters: mixer output low-pass with the LO held, ADC load on the outputs
.include ../fixtures/ibias.sp
.include ../fixtures/adc_load.sp

.param tia_out_v=1.33

V_supply VDD 0 {vdd}
X_ibias VDD IBIAS ibias_source
X_bias IBIAS VCM NB_SINK PB_SRC PB_TAIL IMIX_I IMIX_Q VDD 0 PB bias
X_mixer_i TIA_OUT REF GATE_P GATE_N VXP VXN VDD 0 IMIX_I mixer
X_mixer_q TIA_OUT REF GATE_P GATE_N VYP VYN VDD 0 IMIX_Q mixer
X_adc VXP VXN VYP VYN adc_load

* LO held in one state, as lo_buffer holds it between edges
V_gate_p GATE_P 0 {vdd}
V_gate_n GATE_N 0 0

* Input pair at the TIA's output level. 1 kOhm keeps the source pole far above
* 10 MHz, because the TIA's own output pole is already in the TIA's AC figure.
V_input input 0 {tia_out_v} ac 1
R_input input TIA_OUT 1k
V_ref ref_level 0 {tia_out_v}
R_ref ref_level REF 1k

* wire estimates, as in the channel
Cw_tia_out TIA_OUT 0 20f
Cw_ref REF 0 20f
Cw_imix_i IMIX_I 0 15f
Cw_imix_q IMIX_Q 0 15f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
save tia_out ref vxp vxn
op
let op_mixer_out_v = v(vxp)
echo "op_mixer_out_v = $&op_mixer_out_v"

ac dec 20 1k 10meg
let gain = v(vxp) - v(vxn)
wrdata mixer_ac.txt gain
.endc
.end
