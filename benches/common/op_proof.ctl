* Operating point proof for benches around the whole channel
* el_node names EL: el where the bench drives the TIA, x_dut.el behind the multiplexer.
let op_el_mv = 1000*(v($el_node) - v(vcm))
let op_replica_mv = 1000*(v(x_dut.x_channel.x_core.el_r) - v(vcm))
let op_boost_main_v = v(x_dut.gate)
let op_boost_replica_v = v(x_dut.gate_r)
let op_tia_out_v = v(x_dut.x_channel.tia_out)
let op_vcm_v = v(vcm)
echo "op_el_mv = $&op_el_mv"
echo "op_replica_mv = $&op_replica_mv"
echo "op_boost_main_v = $&op_boost_main_v"
echo "op_boost_replica_v = $&op_boost_replica_v"
echo "op_tia_out_v = $&op_tia_out_v"
echo "op_vcm_v = $&op_vcm_v"

* A stuck loop leaves EL hundreds of mV away or an OTA output railed.
let op_rail_margin = 0.15
if abs(op_el_mv) gt 20 or abs(op_replica_mv) gt 20
  echo "Error: EL is off VCM, a boost loop is not holding its input"
end
if op_boost_main_v lt op_rail_margin or op_boost_main_v gt v(vdd) - op_rail_margin
  echo "Error: main boost output is within 0.15 V of a rail"
end
if op_boost_replica_v lt op_rail_margin or op_boost_replica_v gt v(vdd) - op_rail_margin
  echo "Error: replica boost output is within 0.15 V of a rail"
end
