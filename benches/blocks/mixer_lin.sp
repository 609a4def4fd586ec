mixer conversion gain and compression, 0.021 V against 0.21 V, LO in phase
.param a_small=0.021 a_large=0.21 dc_shift=0.04
VDD vdd 0 {vdd}

* LO pair, 5 ns edges centred on the input zero crossings
VLOP lop_src 0 PWL(0 0 5n {vdd} 500n {vdd} 505n 0 1u 0) r=0
VLON lon_src 0 PWL(0 {vdd} 5n 0 500n 0 505n {vdd} 1u {vdd}) r=0

* replica side, and the amplitudes as nodes for the control block
VREF inn 0 {vcm}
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
VIDLE in_idle 0 {vcm}
VSMALL in_small 0 SIN({vcm} {a_small} 1meg 2.5n)
VLARGE in_large 0 SIN({vcm} {a_large} 1meg 2.5n)
VIDLEUP in_idle_up 0 {vcm+dc_shift}
VSMALLUP in_small_up 0 SIN({vcm+dc_shift} {a_small} 1meg 2.5n)
VLARGEUP in_large_up 0 SIN({vcm+dc_shift} {a_large} 1meg 2.5n)
VIDLEDOWN in_idle_down 0 {vcm-dc_shift}
VSMALLDOWN in_small_down 0 SIN({vcm-dc_shift} {a_small} 1meg 2.5n)
VLARGEDOWN in_large_down 0 SIN({vcm-dc_shift} {a_large} 1meg 2.5n)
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
save vdd amp_small amp_large idle_p idle_n small_p small_n large_p large_n idle_up_p idle_up_n small_up_p small_up_n large_up_p large_up_n idle_down_p idle_down_n small_down_p small_down_n large_down_p large_down_n
tran 1n 26u 0 5n

* whole-cycle averages from running integrals on a 1 ns grid
linearize
let idle_run = integ(v(idle_p) - v(idle_n))
let small_run = integ(v(small_p) - v(small_n))
let large_run = integ(v(large_p) - v(large_n))
let idle_up_run = integ(v(idle_up_p) - v(idle_up_n))
let small_up_run = integ(v(small_up_p) - v(small_up_n))
let large_up_run = integ(v(large_up_p) - v(large_up_n))
let idle_down_run = integ(v(idle_down_p) - v(idle_down_n))
let small_down_run = integ(v(small_down_p) - v(small_down_n))
let large_down_run = integ(v(large_down_p) - v(large_down_n))
let outp_run = integ(v(large_p))
let outn_run = integ(v(large_n))
let outn_up_run = integ(v(large_up_n))
let outn_down_run = integ(v(large_down_n))

* last two LO periods, 24 us to 26 us
let first = 24000
let last = 26000
let span = 2u
let idle = (idle_run[last] - idle_run[first])/span
let small = (small_run[last] - small_run[first])/span
let large = (large_run[last] - large_run[first])/span
let idle_up = (idle_up_run[last] - idle_up_run[first])/span
let small_up = (small_up_run[last] - small_up_run[first])/span
let large_up = (large_up_run[last] - large_up_run[first])/span
let idle_down = (idle_down_run[last] - idle_down_run[first])/span
let small_down = (small_down_run[last] - small_down_run[first])/span
let large_down = (large_down_run[last] - large_down_run[first])/span
let outp_large_v = (outp_run[last] - outp_run[first])/span
let outn_large_v = (outn_run[last] - outn_run[first])/span
let outn_up_v = (outn_up_run[last] - outn_up_run[first])/span
let outn_down_v = (outn_down_run[last] - outn_down_run[first])/span
let outp_idle_v = v(idle_p)[last]
if outp_idle_v < vdd[0] - 0.35 or outp_idle_v > vdd[0] - 0.15
  echo "Error: mixer output level out of window"
end

let a_small = amp_small[0]
let a_large = amp_large[0]
let gain_small = (small - idle)/a_small
let gain_large = (large - idle)/a_large
let gain_large_up = (large_up - idle_up)/a_large
let gain_large_down = (large_down - idle_down)/a_large
let compression_db = -20*log10(gain_large/gain_small)
let compression_up_db = -20*log10(gain_large_up*a_small/(small_up - idle_up))
let compression_down_db = -20*log10(gain_large_down*a_small/(small_down - idle_down))
let load_drop_max_v = vdd[0] - min(outn_large_v, min(outn_up_v, outn_down_v))

* LO cycles until the whole-cycle average of the large cell stays within 0.5%
let cycle = 0
let settle_cycles = 0
while cycle < 24
  let cycle_avg = (large_run[(cycle+1)*1000] - large_run[cycle*1000])/1u
  if abs(cycle_avg - large) > 0.005*abs(large)
    let settle_cycles = cycle + 1
  end
  let cycle = cycle + 1
end

print gain_small gain_large compression_db gain_large_up compression_up_db gain_large_down compression_down_db
print outp_large_v outn_large_v load_drop_max_v settle_cycles
.endc
.end
