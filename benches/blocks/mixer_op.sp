mixer operating point, headroom over the input range and INP capacitance
VDD vdd 0 {vdd}
IREF vdd iref 10u
VLEVEL cm 0 {tia_out_v}
VSWING inp cm 0 AC 1
VSHIFT inn cm 0
VLOP lop_src 0 {vdd}
VLON lon_src 0 0
RLOP lop_src lop 50
RLON lon_src lon 50
XDUT inp inn lop lon outp outn vdd 0 iref mixer
CLP outp 0 2p
CLN outn 0 2p

.control
set num_threads=1
op

let idd_ua = -i(vdd)*1e6
let outp_v = v(outp)
let outn_v = v(outn)
let load_drop_v = v(vdd) - v(outp)
let source_v = v(xdut.sp)
let quad_source_v = v(xdut.dp)
print idd_ua outp_v outn_v load_drop_v source_v quad_source_v
if idd_ua < 25 or idd_ua > 35 or load_drop_v < 0.15 or load_drop_v > 0.35
  echo "Error: mixer operating point out of window"
end

ac lin 1 1meg 1meg
let cin_inp_ff = -imag(i(vswing))/(2*pi*1e6)*1e15
print cin_inp_ff

* differential output pole
ac dec 40 1k 100meg
let dmag = abs(v(outp) - v(outn))
let dmag_3db = dmag[0]*0.70711
meas ac out_pole_hz when dmag=dmag_3db fall=1
let tau_us = 1e6/(2*pi*out_pole_hz)
print tau_us

* vds - vdsat, INP within 0.29 V of INN, INN 40 mV either side of VCM
* LOP stays high, so XM3 and XM5 conduct. XM4 and XM6 are their mirror images.
save outp outn inp inn iref xdut.sp xdut.sn xdut.dp xdut.dn
save @m.xdut.xmb.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xmt1.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xmt2.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xdut.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xdut.xm3.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xdut.xm5.msky130_fd_pr__nfet_01v8_lvt[vdsat]
foreach shift -0.04 0.04
  alter vshift dc = $shift
  dc vswing -0.33 0.33 5m
  let outside = 9*(abs(v(inp) - v(inn)) gt 0.2901)
  let tail = min(vecmin(v(xdut.sp) - @m.xdut.xmt1.msky130_fd_pr__nfet_01v8[vdsat] + outside), vecmin(v(xdut.sn) - @m.xdut.xmt2.msky130_fd_pr__nfet_01v8[vdsat] + outside))
  let input = min(vecmin(v(xdut.dp) - v(xdut.sp) - @m.xdut.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat] + outside), vecmin(v(xdut.dn) - v(xdut.sn) - @m.xdut.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat] + outside))
  let quad = min(vecmin(v(outn) - v(xdut.dp) - @m.xdut.xm3.msky130_fd_pr__nfet_01v8_lvt[vdsat] + outside), vecmin(v(outp) - v(xdut.dn) - @m.xdut.xm5.msky130_fd_pr__nfet_01v8_lvt[vdsat] + outside))
  if $shift < 0
    set sweep_low = $curplot
  else
    set sweep_high = $curplot
  end
end

* plot names are kept because every analysis above shifts the numbering
let sat_bias_mv = 1000*vecmin(v(iref) - @m.xdut.xmb.msky130_fd_pr__nfet_01v8[vdsat])
let sat_tail_mv = 1000*min({$sweep_low}.tail, {$sweep_high}.tail)
let sat_input_mv = 1000*min({$sweep_low}.input, {$sweep_high}.input)
let sat_quad_mv = 1000*min({$sweep_low}.quad, {$sweep_high}.quad)
print sat_bias_mv sat_tail_mv sat_input_mv sat_quad_mv
.endc
.end
