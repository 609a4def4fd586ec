* Transimpedance, bandwidth and input impedance from an AC run with 1 A into the node that input_node names
* meas prints each of its results, so only the derived bandwidth is echoed.
let zt_db = db(v(x_dut.x_channel.tia_out) - v(x_dut.x_channel.ref))
let zin_mag = mag(v($input_node))
meas ac zt_1meg_dbohm find zt_db at=1meg
meas ac zt_low_dbohm find zt_db at=10k
let corner_db = zt_low_dbohm - 3
meas ac bw_hz when zt_db = corner_db fall = 1
meas ac zin_1meg_ohm find zin_mag at=1meg
let bw_mhz = bw_hz/1e6
echo "bw_mhz = $&bw_mhz"
