mixer input pair headroom through the LO crossings, calibration input, 20 ns LO edges
.include ../fixtures/lo_pairs.sp
.param amplitude=0.21 dc_shift=0.04 lo_edge=20n
VDD vdd 0 {vdd}

* The gate edges last a few hundred ps. With the default truncation tolerance
* ngspice steps across them in one point and misses the dip of the quad source.
.options trtol=1

* REF at the TIA_OUT level, and the calibration swing in phase with LOI on top
* of the boost offset's DC shift either way
VREF ref 0 {tia_out_v}
VUP in_up 0 SIN({tia_out_v+dc_shift} {amplitude} 1meg)
VDOWN in_down 0 SIN({tia_out_v-dc_shift} {amplitude} 1meg)

.subckt cell inp inn lop lon outp outn vdd
IREF vdd iref 10u
XBUF lop lon gatep gaten vdd 0 lo_buffer
XMIX inp inn gatep gaten outp outn vdd 0 iref mixer
CLP outp 0 2p
CLN outn 0 2p
.ends cell

* The Q mixers cross where the input peaks, the I mixers where it crosses zero.
X_lo_i_up loip_up loin_up unused_qp_up unused_qn_up lo_pairs period=1u high={vdd} edge={lo_edge}
X_lo_i_down loip_down loin_down unused_qp_down unused_qn_down lo_pairs period=1u high={vdd} edge={lo_edge}
X_lo_q_up unused_ip_up unused_in_up loqp_up loqn_up lo_pairs period=1u high={vdd} edge={lo_edge}
X_lo_q_down unused_ip_down unused_in_down loqp_down loqn_down lo_pairs period=1u high={vdd} edge={lo_edge}
XIUP in_up ref loip_up loin_up i_up_p i_up_n vdd cell
XIDOWN in_down ref loip_down loin_down i_down_p i_down_n vdd cell
XQUP in_up ref loqp_up loqn_up q_up_p q_up_n vdd cell
XQDOWN in_down ref loqp_down loqn_down q_down_p q_down_n vdd cell

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12

* LOI starts at mid-supply, so the idle level comes from a Q cell
op
let outp_idle_v = v(q_up_p)
echo "outp_idle_v = $&outp_idle_v"
if outp_idle_v lt v(vdd) - 0.35 or outp_idle_v gt v(vdd) - 0.15
  echo "Error: mixer output level out of window"
end

save vdd xiup.gatep xiup.gaten xidown.gatep xidown.gaten xqup.gatep xqup.gaten xqdown.gatep xqdown.gaten
save xiup.xmix.dp xiup.xmix.sp xiup.xmix.dn xiup.xmix.sn
save xidown.xmix.dp xidown.xmix.sp xidown.xmix.dn xidown.xmix.sn
save xqup.xmix.dp xqup.xmix.sp xqup.xmix.dn xqup.xmix.sn
save xqdown.xmix.dp xqdown.xmix.sp xqdown.xmix.dn xqdown.xmix.sn
save @m.xiup.xmix.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xiup.xmix.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xidown.xmix.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xidown.xmix.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xqup.xmix.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xqup.xmix.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xqdown.xmix.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xqdown.xmix.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat]

tran 0.5n 12u 0 2n

* vds - vdsat of each input device
let i_up_m1 = v(xiup.xmix.dp) - v(xiup.xmix.sp) - @m.xiup.xmix.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let i_up_m2 = v(xiup.xmix.dn) - v(xiup.xmix.sn) - @m.xiup.xmix.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let i_down_m1 = v(xidown.xmix.dp) - v(xidown.xmix.sp) - @m.xidown.xmix.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let i_down_m2 = v(xidown.xmix.dn) - v(xidown.xmix.sn) - @m.xidown.xmix.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let q_up_m1 = v(xqup.xmix.dp) - v(xqup.xmix.sp) - @m.xqup.xmix.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let q_up_m2 = v(xqup.xmix.dn) - v(xqup.xmix.sn) - @m.xqup.xmix.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let q_down_m1 = v(xqdown.xmix.dp) - v(xqdown.xmix.sp) - @m.xqdown.xmix.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let q_down_m2 = v(xqdown.xmix.dn) - v(xqdown.xmix.sn) - @m.xqdown.xmix.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat]

* how far the higher of the two quad gates is below VDD
let i_up_gate = v(vdd) - (v(xiup.gatep) + v(xiup.gaten) + abs(v(xiup.gatep) - v(xiup.gaten)))/2
let i_down_gate = v(vdd) - (v(xidown.gatep) + v(xidown.gaten) + abs(v(xidown.gatep) - v(xidown.gaten)))/2
let q_up_gate = v(vdd) - (v(xqup.gatep) + v(xqup.gaten) + abs(v(xqup.gatep) - v(xqup.gaten)))/2
let q_down_gate = v(vdd) - (v(xqdown.gatep) + v(xqdown.gaten) + abs(v(xqdown.gatep) - v(xqdown.gaten)))/2
wrdata mixer_lo.txt i_up_m1 i_up_m2 i_down_m1 i_down_m2 q_up_m1 q_up_m2 q_down_m1 q_down_m2 i_up_gate i_down_gate q_up_gate q_down_gate
.endc
.end
