* Leaquad start-up: supply ramp, then both boost loops must hold their inputs
.include ../ip/leaquad.spice
.include fixtures/ibias.sp
.include fixtures/lo_pairs.sp
.include fixtures/excitation.sp
.include fixtures/electrode.sp
.include fixtures/adc_load.sp
.include fixtures/pins.sp

* Everything starts from zero (uic), so the supply ramp and the mirror fed
* IBIAS bring the channel up as the reader does.
V_supply VDD 0 pwl(0 0 10u {vdd})
X_ibias VDD IBIAS ibias_source
X_lo LOIP LOIN LOQP LOQN lo_pairs period=1u high={vdd}
X_dut VDD 0 IBIAS WE0 WE1 WE2 WE3 WE4 WE5 WE6 WE7 SW0 SW1 SW2 SW3 SW4 SW5 SW6 SW7 RANGE VCM LOIP LOIN LOQP LOQN VXP VXN VYP VYN leaquad
* RSTB is held low while VDD ramps, so the logic drives every select line low and
* the multiplexer ties SENSE to EL.
R_sw0 SW0 0 1k
R_sw1 SW1 0 1k
R_sw2 SW2 0 1k
R_sw3 SW3 0 1k
R_sw4 SW4 0 1k
R_sw5 SW5 0 1k
R_sw6 SW6 0 1k
R_sw7 SW7 0 1k
R_range RANGE 0 1k
X_pins WE0 WE1 WE2 WE3 WE4 WE5 WE6 WE7 VDD 0 electrode_pins
X_adc VXP VXN VYP VYN adc_load
X_excitation DRIVE VCM excitation amplitude=0 frequency=1meg
X_electrode DRIVE WE0 randles_before


* KLU moved no figure of this bench by more than 6 uV at the three corners and
* temperatures, for two thirds of the CPU time.
.options klu
.control
set num_threads=1
save x_dut.el vcm vdd x_dut.x_channel.x_core.el_r x_dut.gate x_dut.gate_r x_dut.vpark
* The loops settle over microseconds: a 50 ns step limit gave every figure of
* a 20 ns and a 25 ns limit to 1 uV (ss_1v70_0C at 0 C, ff_1v90_85C at 85 C),
* for about 0.8 of the CPU time of 20 ns.
tran 10n 50u 0 50n uic

* The loops are judged over the last 10 us, so that a loop still ringing or
* slewing there fails where one instant could have caught it near VCM.
let el_offset = v(x_dut.el) - v(vcm)
let replica_offset = v(x_dut.x_channel.x_core.el_r) - v(vcm)
meas tran el_offset_max max el_offset from=40u to=50u
meas tran el_offset_min min el_offset from=40u to=50u
meas tran replica_offset_max max replica_offset from=40u to=50u
meas tran replica_offset_min min replica_offset from=40u to=50u
meas tran boost_main_min min v(x_dut.gate) from=40u to=50u
meas tran boost_main_max max v(x_dut.gate) from=40u to=50u
meas tran boost_replica_min min v(x_dut.gate_r) from=40u to=50u
meas tran boost_replica_max max v(x_dut.gate_r) from=40u to=50u
meas tran supply_v min v(vdd) from=40u to=50u
let el_offset_mv = 1000*max(abs(el_offset_max), abs(el_offset_min))
let replica_offset_mv = 1000*max(abs(replica_offset_max), abs(replica_offset_min))
echo "el_offset_mv = $&el_offset_mv"
echo "replica_offset_mv = $&replica_offset_mv"
echo "boost_main_min_v = $&boost_main_min"
echo "boost_main_max_v = $&boost_main_max"
echo "boost_replica_min_v = $&boost_replica_min"
echo "boost_replica_max_v = $&boost_replica_max"

let start_ok = 1
if el_offset_mv gt 5 or replica_offset_mv gt 5
  let start_ok = 0
end
if boost_main_min lt 0.15 or boost_main_max gt supply_v - 0.15
  let start_ok = 0
end
if boost_replica_min lt 0.15 or boost_replica_max gt supply_v - 0.15
  let start_ok = 0
end
echo "start_ok = $&start_ok"

* VPARK buffer
set vpark_node = x_dut.vpark
.include common/vpark_start.ctl

* CPU seconds of this run, for CI's budget
shell tclsh $ROOT/scripts/cpu_seconds.tcl
.endc
.end
