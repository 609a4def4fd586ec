Leaquad TIA in the low range: compression at 10 uA and the 1 dB point, 1 MHz into the selected pin WE0, LO held
.include common/tia.sp

* V_sense carries the input current into the records
.param input_a=1u
I_test 0 drive dc 0 sin(0 {input_a} 1meg)
V_sense drive WE0 0

* KLU gave the same figures as Sparse to five digits at tt_1v80_27C (tia_compression)
* and ff_1v90_85C (tia_range_low), at about 0.8 of the CPU time.
.options klu
* The LO is held, so the records are smooth sines: a 10 ns step limit gave a
* 1 dB point of 54.09 uA at ff_1v90_85C, against 54.06 uA at 2 ns and 54.12 uA
* at 20 ns, for under half the CPU time of 2 ns.
.control
set num_threads=1
set el_node = x_dut.el
set wr_singlescale
set wr_vecnames
set numdgt=12
save we0 x_dut.el vcm vdd x_dut.x_channel.tia_out x_dut.x_channel.ref x_dut.x_channel.x_core.el_r x_dut.gate x_dut.gate_r v_sense#branch

* the counter is made before the first analysis, so it lives in the const plot
let level = 0

alterparam range = 1
reset
op
.include common/op_proof.ctl
.include common/pin_proof.ctl

* small-signal reference
tran 1n 12u 0 10n
let vout = v(x_dut.x_channel.tia_out) - v(x_dut.x_channel.ref)
let iin = i(v_sense)
wrdata small.txt vout iin

* levels 1 to 5 (tclsh tia_range.tcl 5); the first is the compression row's
foreach amplitude 10u 20u 40u 60u 80u
  alterparam input_a = $amplitude
  reset
  tran 1n 12u 0 10n
  let vout = v(x_dut.x_channel.tia_out) - v(x_dut.x_channel.ref)
  let iin = i(v_sense)
  let level = level + 1
  set file = "level_{$&level}.txt"
  wrdata $file vout iin
end

* CPU seconds of this run, for CI's budget
shell tclsh $ROOT/scripts/cpu_seconds.tcl
.endc
.end
