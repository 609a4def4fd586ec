VPARK buffer: loop gain with eight parked pins, and start-up from a VDD ramp
.include ../fixtures/ibias.sp

V_supply vdd 0 {vdd}
X_ibias vdd ibias ibias_source
XBIAS ibias vcm nb_sink pb_src pb_tail imix_i imix_q vdd 0 pb bias
VMI imix_i 0 0.7
VMQ imix_q 0 0.7
EBUF vcm_copy 0 vcm 0 1

* Tian's probe between VPARK, where the signal comes back (node A), and the
* buffer's inverting input (node B). Every pin is parked and SENSE is tied to EL.

* parked pins on 10 kOhm cells, 2 pF wiring and 2 pF pad each
X_c c0 c1 c2 c3 c4 c5 c6 c7 el_c sense_c vcm 0 0 0 0 0 0 0 0 pb vdd 0 a_c fb_c emux_loop
V_tian_c fb_c a_c dc 0 ac 1
I_tian_c 0 a_c dc 0 ac 0
R_el_c el_c vcm_copy 1k
C_el_c el_c 0 2p
R_c0 vcm_copy c0 10k
R_c1 vcm_copy c1 10k
R_c2 vcm_copy c2 10k
R_c3 vcm_copy c3 10k
R_c4 vcm_copy c4 10k
R_c5 vcm_copy c5 10k
R_c6 vcm_copy c6 10k
R_c7 vcm_copy c7 10k
C_c0 c0 0 4p
C_c1 c1 0 4p
C_c2 c2 0 4p
C_c3 c3 0 4p
C_c4 c4 0 4p
C_c5 c5 0 4p
C_c6 c6 0 4p
C_c7 c7 0 4p

* cartridge removed: pad and wiring alone
X_o o0 o1 o2 o3 o4 o5 o6 o7 el_o sense_o vcm 0 0 0 0 0 0 0 0 pb vdd 0 a_o fb_o emux_loop
V_tian_o fb_o a_o dc 0 ac 1
I_tian_o 0 a_o dc 0 ac 0
R_el_o el_o vcm_copy 1k
C_el_o el_o 0 2p
C_o0 o0 0 4p
C_o1 o1 0 4p
C_o2 o2 0 4p
C_o3 o3 0 4p
C_o4 o4 0 4p
C_o5 o5 0 4p
C_o6 o6 0 4p
C_o7 o7 0 4p

* start-up: its own bias and multiplexer on a supply ramping in 10 us
V_ramp vdd_s 0 pwl(0 0 10u {vdd})
X_ibias_s vdd_s ibias_s ibias_source
XBIAS_S ibias_s vcm_s nb_sink_s pb_src_s pb_tail_s imix_i_s imix_q_s vdd_s 0 pb_s bias
VMI_S imix_i_s 0 0
VMQ_S imix_q_s 0 0
X_s s0 s1 s2 s3 s4 s5 s6 s7 el_s el_s vcm_s 0 0 0 0 0 0 0 0 pb_s vdd_s 0 emux
C_s0 s0 0 4p
C_s1 s1 0 4p
C_s2 s2 0 4p
C_s3 s3 0 4p
C_s4 s4 0 4p
C_s5 s5 0 4p
C_s6 s6 0 4p
C_s7 s7 0 4p
R_el_s el_s vcm_s 1g

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12

op
let vpark_vcm_mv = 1000*(v(a_c)-v(vcm))
let vpark_open_mv = 1000*(v(a_o)-v(vcm))
let buffer_ua = 1e6*abs(@m.x_c.xmt.msky130_fd_pr__pfet_01v8[id])
let tail_margin = v(vdd) - v(x_c.tail) - @m.x_c.xmt.msky130_fd_pr__pfet_01v8[vdsat]
echo "vpark_vcm_mv = $&vpark_vcm_mv"
echo "vpark_open_mv = $&vpark_open_mv"
echo "vcm_v = $&v(vcm)"
echo "buffer_ua = $&buffer_ua"
echo "tail_margin_v = $&tail_margin"
if abs(vpark_vcm_mv) gt 20 or abs(vpark_open_mv) gt 20
  echo "Error: VPARK is off VCM, the buffer is not holding it"
end

ac dec 40 10 1g
wrdata tian_run1.txt v(a_c) v(a_o)

alter @v_tian_c[acmag] = 0
alter @v_tian_o[acmag] = 0
alter @i_tian_c[acmag] = 1
alter @i_tian_o[acmag] = 1
ac dec 40 10 1g
wrdata tian_run2.txt i(v_tian_c) i(v_tian_o)

* start-up: VPARK within 20 mV of VCM over the last 20 us of 200 us, as the op guard
save v(x_s.vpark) v(vcm_s)
tran 50n 200u
let startup_dev = v(x_s.vpark) - v(vcm_s)
meas tran dev_max max startup_dev from=180u to=200u
meas tran dev_min min startup_dev from=180u to=200u
let startup_mv = 1000*max(abs(dev_max), abs(dev_min))
echo "startup_dev_mv = $&startup_mv"
if abs(dev_max) lt 20m and abs(dev_min) lt 20m
  echo "start_ok = 1"
else
  echo "start_ok = 0"
end
.endc
.end
