* Leaquad TIA transimpedance, bandwidth and input impedance
.include common/tia.sp

I_test 0 EL dc 0 ac 1

.control
set num_threads=1
save el vcm vdd x_dut.tia_out x_dut.ref x_dut.x_core.el_r x_dut.x_core.gate x_dut.x_core.gate_r
op
.include common/op_proof.ctl

ac dec 40 10k 100meg
let zt_db = db(v(x_dut.tia_out) - v(x_dut.ref))
let zin = mag(v(el))
meas ac zt_1meg_dbohm find zt_db at=1meg
meas ac zt_low_dbohm find zt_db at=10k
let corner_db = zt_low_dbohm - 3
meas ac bw_hz when zt_db = corner_db fall = 1
meas ac zin_1meg_ohm find zin at=1meg
let bw_mhz = bw_hz/1e6
echo "zt_1meg_dbohm = $&zt_1meg_dbohm"
echo "bw_mhz = $&bw_mhz"
echo "zin_1meg_ohm = $&zin_1meg_ohm"
.endc
.end
