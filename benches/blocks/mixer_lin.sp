mixer conversion gain and compression, 0.021 V against 0.21 V, LO in phase
.param a_small=0.021 a_large=0.21 dc_shift=0.04
VDD vdd 0 {vdd}

* LO pair, 5 ns edges centred on the input zero crossings
VLOP lop_src 0 PWL(0 0 5n {vdd} 500n {vdd} 505n 0 1u 0) r=0
VLON lon_src 0 PWL(0 {vdd} 5n 0 500n 0 505n {vdd} 1u {vdd}) r=0

* replica side, and the amplitudes as nodes for the control block
VREF inn 0 {tia_out_v}
VASMALL amp_small 0 {a_small}
VALARGE amp_large 0 {a_large}

.subckt cell inp inn lop_src lon_src outp outn vdd
IREF vdd iref 10u
RLOP lop_src lop 50
RLON lon_src lon 50
XMIX inp inn lop lon outp outn vdd 0 iref mixer
CLP outp 0 2p
CLN outn 0 2p
.ends cell

* one mixer per amplitude and DC difference
VIDLE in_idle 0 {tia_out_v}
VSMALL in_small 0 SIN({tia_out_v} {a_small} 1meg 2.5n)
VLARGE in_large 0 SIN({tia_out_v} {a_large} 1meg 2.5n)
VIDLEUP in_idle_up 0 {tia_out_v+dc_shift}
VSMALLUP in_small_up 0 SIN({tia_out_v+dc_shift} {a_small} 1meg 2.5n)
VLARGEUP in_large_up 0 SIN({tia_out_v+dc_shift} {a_large} 1meg 2.5n)
VIDLEDOWN in_idle_down 0 {tia_out_v-dc_shift}
VSMALLDOWN in_small_down 0 SIN({tia_out_v-dc_shift} {a_small} 1meg 2.5n)
VLARGEDOWN in_large_down 0 SIN({tia_out_v-dc_shift} {a_large} 1meg 2.5n)
XIDLE in_idle inn lop_src lon_src idle_p idle_n vdd cell
XSMALL in_small inn lop_src lon_src small_p small_n vdd cell
XLARGE in_large inn lop_src lon_src large_p large_n vdd cell
XIDLEUP in_idle_up inn lop_src lon_src idle_up_p idle_up_n vdd cell
XSMALLUP in_small_up inn lop_src lon_src small_up_p small_up_n vdd cell
XLARGEUP in_large_up inn lop_src lon_src large_up_p large_up_n vdd cell
XIDLEDOWN in_idle_down inn lop_src lon_src idle_down_p idle_down_n vdd cell
XSMALLDOWN in_small_down inn lop_src lon_src small_down_p small_down_n vdd cell
XLARGEDOWN in_large_down inn lop_src lon_src large_down_p large_down_n vdd cell

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
save vdd amp_small amp_large idle_p idle_n small_p small_n large_p large_n idle_up_p idle_up_n small_up_p small_up_n large_up_p large_up_n idle_down_p idle_down_n small_down_p small_down_n large_down_p large_down_n

op
let outp_idle_v = v(idle_p)
echo "outp_idle_v = $&outp_idle_v"
if outp_idle_v lt v(vdd) - 0.35 or outp_idle_v gt v(vdd) - 0.15
  echo "Error: mixer output level out of window"
end

tran 1n 26u 0 5n
let supply = v(vdd)
let small_amplitude = v(amp_small)
let large_amplitude = v(amp_large)
let idle = v(idle_p) - v(idle_n)
let small = v(small_p) - v(small_n)
let large = v(large_p) - v(large_n)
let idle_up = v(idle_up_p) - v(idle_up_n)
let small_up = v(small_up_p) - v(small_up_n)
let large_up = v(large_up_p) - v(large_up_n)
let idle_down = v(idle_down_p) - v(idle_down_n)
let small_down = v(small_down_p) - v(small_down_n)
let large_down = v(large_down_p) - v(large_down_n)
let large_p = v(large_p)
let large_n = v(large_n)
let large_up_n = v(large_up_n)
let large_down_n = v(large_down_n)
wrdata mixer_lin.txt supply small_amplitude large_amplitude idle small large idle_up small_up large_up idle_down small_down large_down large_p large_n large_up_n large_down_n
.endc
.end
