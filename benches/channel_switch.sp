* Leaquad channel change through leaquad_ctrl: SPI write from 10 kOhm on WE0 to 10 kOhm + 22 pF on WE5
.include common/channel_base.sp
.include fixtures/cal_resistor.sp
.include fixtures/test_load.sp

.param excitation_v=30m

X_cal DRIVE WE0 cal_resistor
X_test DRIVE WE5 test_load

* leaquad_ctrl and the reader's CLK, reset and SPI frames in Icarus
a_ctrl null [sdo tie_d sw7_d sw6_d sw5_d sw4_d sw3_d sw2_d sw1_d sw0_d] ctrl_model
.model ctrl_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/reader_switch.vvp"]

* select lines at the logic's 1.8 V levels, 1 ns edges, through the output stage's 1 kOhm
a_out [tie_d sw0_d sw1_d sw2_d sw3_d sw4_d sw5_d sw6_d sw7_d] [tie_l sw0_l sw1_l sw2_l sw3_l sw4_l sw5_l sw6_l sw7_l] logic_out
.model logic_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n)
R_tie tie_l TIE 1k
R_sw0 sw0_l SW0 1k
R_sw1 sw1_l SW1 1k
R_sw2 sw2_l SW2 1k
R_sw3 sw3_l SW3 1k
R_sw4 sw4_l SW4 1k
R_sw5 sw5_l SW5 1k
R_sw6 sw6_l SW6 1k
R_sw7 sw7_l SW7 1k

.control
set num_threads=1
.include common/setup.ctl
save x_dut.el vcm vdd x_dut.x_channel.tia_out x_dut.x_channel.x_core.el_r x_dut.gate x_dut.gate_r vxp vxn vyp vyn tie sw0 sw5

* The logic in Icarus runs once: no reset, and no operating point of its own.
* Icarus takes its first step after ngspice's operating point, where every
* select line is still low, so the loop settles from the reset that follows a
* nanosecond later. The proof is taken at 1 us, in reset, before the first frame.
* The second frame ends at 29.125 us, and 30 LO cycles follow it.
tran $tran_step 60u 0 $tran_max
meas tran proof_el find v(x_dut.el) at=1u
meas tran proof_replica find v(x_dut.x_channel.x_core.el_r) at=1u
meas tran proof_vcm find v(vcm) at=1u
meas tran proof_boost_main find v(x_dut.gate) at=1u
meas tran proof_boost_replica find v(x_dut.gate_r) at=1u
meas tran proof_tie find v(tie) at=1u
let op_el_mv = 1000*(proof_el - proof_vcm)
let op_replica_mv = 1000*(proof_replica - proof_vcm)
let op_boost_main_v = proof_boost_main
let op_boost_replica_v = proof_boost_replica
let op_tie_v = proof_tie
echo "op_el_mv = $&op_el_mv"
echo "op_replica_mv = $&op_replica_mv"
echo "op_boost_main_v = $&op_boost_main_v"
echo "op_boost_replica_v = $&op_boost_replica_v"
echo "op_tie_v = $&op_tie_v"
if abs(op_el_mv) gt 20 or abs(op_replica_mv) gt 20
  echo "Error: EL is off VCM, a boost loop is not holding its input"
end
if op_boost_main_v lt 0.15 or op_boost_main_v gt v(vdd)[0] - 0.15
  echo "Error: main boost output is within 0.15 V of a rail"
end
if op_tie_v lt v(vdd)[0] - 0.1
  echo "Error: the logic is not in reset before the first frame, TIE is low"
end
let vx = v(vxp) - v(vxn)
let vy = v(vyp) - v(vyn)

* select edges of the change, at 0.9 V (TIE first rises at the reset)
meas tran sw0_open when v(sw0)=0.9 fall=1
meas tran tie_on when v(tie)=0.9 rise=2
meas tran sw5_close when v(sw5)=0.9 rise=1
meas tran tie_off when v(tie)=0.9 fall=2
let sw0_open_us = 1e6*sw0_open
let tie_on_us = 1e6*tie_on
let sw5_close_us = 1e6*sw5_close
let tie_off_us = 1e6*tie_off
let gap_ns = 1e9*(sw5_close - sw0_open)
echo "sw0_open_us = $&sw0_open_us"
echo "tie_on_us = $&tie_on_us"
echo "sw5_close_us = $&sw5_close_us"
echo "tie_off_us = $&tie_off_us"
echo "gap_ns = $&gap_ns"
wrdata switch.txt vx vy v(sw0) v(sw5) v(tie)
.endc
.end
