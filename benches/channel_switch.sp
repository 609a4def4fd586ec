* Leaquad channel and range change through leaquad_ctrl: 10 kOhm + 22 pF on WE5, the Randles cell on WE2, then the low range
.include common/channel_base.sp
* KLU: over the SPI frame at ss_1v70_0C the whole-cycle averages of V_X and
* V_Y agreed with Sparse to 5 digits, for about 0.9 of the CPU time.
.options klu
.include fixtures/test_load.sp

.param excitation_v=30m
* Inner node of the Randles cell at the start, set by benches/channel_switch.tcl
.param randles_ic=0

X_test DRIVE WE5 test_load
X_randles DRIVE WE2 randles_before

* leaquad_ctrl and the reader's CLK, reset and SPI frames in Icarus
* The logic's outputs leave d_cosim 20 ns after Icarus makes them. With the
* default 1 ns, an output that fell inside a longer analog step made d_cosim cut
* that step back behind Icarus's time, which the Icarus shim refuses ("time
* reversal") during the SPI frames. 20 ns is more than the 16 ns step limit, so
* an output never cuts a step; every select and range edge comes 20 ns late,
* against LO cycles of 1 us and a break-before-make gap of 125 ns or more.
a_ctrl null [sdo range_d sw7_d sw6_d sw5_d sw4_d sw3_d sw2_d sw1_d sw0_d] ctrl_model
.model ctrl_model d_cosim delay=20n simulation="ivlng" sim_args=["$ROOT/build/logic/reader_switch.vvp"]

* select and range lines at the logic's 1.8 V levels, 1 ns edges, through the output stage's 1 kOhm
a_out [sw0_d sw1_d sw2_d sw3_d sw4_d sw5_d sw6_d sw7_d range_d] [sw0_l sw1_l sw2_l sw3_l sw4_l sw5_l sw6_l sw7_l range_l] logic_out
.model logic_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n)
R_sw0 sw0_l SW0 1k
R_sw1 sw1_l SW1 1k
R_sw2 sw2_l SW2 1k
R_sw3 sw3_l SW3 1k
R_sw4 sw4_l SW4 1k
R_sw5 sw5_l SW5 1k
R_sw6 sw6_l SW6 1k
R_sw7 sw7_l SW7 1k
R_range range_l RANGE 1k

* C_DL starts away from its parked level
.ic v(x_randles.interface)={randles_ic}

.control
set num_threads=1
.include common/setup.ctl
set switch_stop = 244u

* libvvp runs its design once in a process, so this transient is the only
* analysis of the deck. The proof is taken at 1 us, in reset, before the first frame.
save x_dut.el vcm vdd x_dut.x_channel.x_core.el_r x_dut.gate x_dut.gate_r x_dut.x_channel.x_emux.tied
save vxp vxn vyp vyn sw5 sw2 range x_randles.interface we2
tran $tran_step $switch_stop 0 $tran_max
meas tran proof_el find v(x_dut.el) at=1u
meas tran proof_replica find v(x_dut.x_channel.x_core.el_r) at=1u
meas tran proof_vcm find v(vcm) at=1u
meas tran proof_boost_main find v(x_dut.gate) at=1u
meas tran proof_boost_replica find v(x_dut.gate_r) at=1u
meas tran proof_tie find v(x_dut.x_channel.x_emux.tied) at=1u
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
  echo "Error: the multiplexer does not tie SENSE to EL before the first frame"
end
let cdl_start_mv = 1000*(v(x_randles.interface)[0] - v(we2)[0])
echo "cdl_start_mv = $&cdl_start_mv"

let vx = v(vxp) - v(vxn)
let vy = v(vyp) - v(vyn)
let sw_old = v(sw5)
let sw_new = v(sw2)
let range_line = v(range)
wrdata switch.txt vx vy sw_old sw_new range_line
.endc
.end
