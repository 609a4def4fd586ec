* Leaquad start-up: supply ramp, then both boost loops must hold their inputs
.include ../ip/leaquad.spice
.include fixtures/ibias.sp
.include fixtures/lo_pairs.sp
.include fixtures/excitation.sp
.include fixtures/electrode.sp
.include fixtures/adc_load.sp

* Everything starts from zero (uic), so the supply ramp and the mirror fed
* IBIAS bring the channel up as the reader does.
V_supply VDD 0 pwl(0 0 10u {vdd})
X_ibias VDD IBIAS ibias_source
X_lo LOIP LOIN LOQP LOQN lo_pairs period=1u high={vdd}
X_dut VDD 0 IBIAS EL VCM LOIP LOIN LOQP LOQN VXP VXN VYP VYN leaquad
X_adc VXP VXN VYP VYN adc_load
X_wiring EL el_wiring
X_excitation DRIVE VCM excitation amplitude=0 frequency=1meg
X_electrode DRIVE EL randles_before

.control
set num_threads=1
save el vcm vdd x_dut.x_channel.x_core.el_r x_dut.gate x_dut.gate_r
tran 10n 80u 0 20n uic

meas tran el_v find v(el) at=80u
meas tran replica_v find v(x_dut.x_channel.x_core.el_r) at=80u
meas tran vcm_v find v(vcm) at=80u
meas tran boost_main_v find v(x_dut.gate) at=80u
meas tran boost_replica_v find v(x_dut.gate_r) at=80u
meas tran supply_v find v(vdd) at=80u
let el_offset_mv = 1000*(el_v - vcm_v)
let replica_offset_mv = 1000*(replica_v - vcm_v)
echo "el_offset_mv = $&el_offset_mv"
echo "replica_offset_mv = $&replica_offset_mv"
echo "boost_main_v = $&boost_main_v"
echo "boost_replica_v = $&boost_replica_v"

let start_ok = 1
if abs(el_offset_mv) gt 5 or abs(replica_offset_mv) gt 5
  let start_ok = 0
end
if boost_main_v lt 0.15 or boost_main_v gt supply_v - 0.15
  let start_ok = 0
end
if boost_replica_v lt 0.15 or boost_replica_v gt supply_v - 0.15
  let start_ok = 0
end
echo "start_ok = $&start_ok"
.endc
.end
