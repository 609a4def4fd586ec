* Drawn TIA core: input impedance at 1 MHz with its bias block, loaded as in the channel
.include ../ip/tia_core.spice
.include ../ip/bias.spice
.include ../ip/ref_filter.spice
.include ../ip/mixer.spice
.include fixtures/ibias.sp
.include fixtures/electrode.sp
.include fixtures/adc_load.sp

V_supply VDD 0 {vdd}
X_ibias VDD IBIAS ibias_source
X_bias IBIAS VCM NB_SINK PB_SRC PB_TAIL IMIX_I IMIX_Q VDD 0 bias
X_core EL VCM TIA_OUT REF_RAW VDD 0 NB_SINK PB_SRC PB_TAIL tia_core
X_wiring EL el_wiring

* TIA_OUT and REF_RAW see what they see in leaquad: both mixers with their
* LO held through the drivers' 50 Ohm, the reference filter and the wiring
* estimates of the top level
X_ref REF_RAW REF 0 ref_filter
X_mixer_i TIA_OUT REF LOIP LOIN VXP VXN VDD 0 IMIX_I mixer
X_mixer_q TIA_OUT REF LOQP LOQN VYP VYN VDD 0 IMIX_Q mixer
X_adc VXP VXN VYP VYN adc_load
C_wire_out TIA_OUT 0 20f
C_wire_ref REF 0 20f
V_lo_high lo_high 0 {vdd}
R_loip lo_high LOIP 50
R_loin LOIN 0 50
R_loqp lo_high LOQP 50
R_loqn LOQN 0 50

I_test 0 EL dc 0 ac 1

.control
set num_threads=1
save el vcm vdd tia_out x_core.el_r x_core.gate x_core.gate_r
op

let op_el_mv = 1000*(v(el) - v(vcm))
let op_replica_mv = 1000*(v(x_core.el_r) - v(vcm))
let op_boost_main_v = v(x_core.gate)
let op_boost_replica_v = v(x_core.gate_r)
let op_tia_out_v = v(tia_out)
echo "op_el_mv = $&op_el_mv"
echo "op_replica_mv = $&op_replica_mv"
echo "op_boost_main_v = $&op_boost_main_v"
echo "op_boost_replica_v = $&op_boost_replica_v"
echo "op_tia_out_v = $&op_tia_out_v"
if abs(op_el_mv) gt 20 or abs(op_replica_mv) gt 20
  echo "Error: EL is off VCM, a boost loop is not holding its input"
end
if op_boost_main_v lt 0.15 or op_boost_main_v gt v(vdd) - 0.15
  echo "Error: main boost output is within 0.15 V of a rail"
end

ac dec 40 10k 100meg
let zin = mag(v(el))
meas ac zin_1meg_ohm find zin at=1meg
echo "zin_1meg_ohm = $&zin_1meg_ohm"
.endc
.end
