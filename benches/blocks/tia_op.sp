TIA core and bias operating point
.include ../../ip/tia_core.spice
VDD vdd 0 {vdd}
VSS vss 0 0
IBIAS vdd ibias 10u
XBIAS ibias vcm nb_sink pb_src pb_tail imix_i imix_q vdd vss pb bias
XCORE el el vcm tia_out ref_raw vdd vss nb_sink pb_src pb_tail gate gate gate_r gate_r range tia_core
Vrange range 0 0
VMI imix_i 0 0.7
VMQ imix_q 0 0.7

EBUF vcm_copy 0 vcm 0 1
RLP vcm_copy vcm_lp 1meg
CLP vcm_lp 0 1u
EQ vcm_ac 0 vcm_lp 0 1
RS el vcm_ac 10k
CEL el 0 2p
CLOAD tia_out 0 60f
CREF ref_raw 0 10f

.control
set num_threads=1
op

* levels
let el_vcm_mv = 1000*(v(el)-v(vcm))
let replica_vcm_mv = 1000*(v(xcore.el_r)-v(vcm))
echo "el_vcm_mv = $&el_vcm_mv"
echo "replica_vcm_mv = $&replica_vcm_mv"
echo "vcm_v = $&v(vcm)"
echo "gate_v = $&v(gate)"
echo "tia_out_v = $&v(tia_out)"
echo "ref_raw_v = $&v(ref_raw)"

* headroom of M1, the OTA tail and the PMOS source
let m1_margin = v(el) - v(xcore.xstage.sink) - @m.xcore.xstage.xm1.msky130_fd_pr__nfet_01v8[vdsat]
let tail_margin = v(vdd) - v(xcore.xboost.tail) - @m.xcore.xboost.xmt.msky130_fd_pr__pfet_01v8[vdsat]
let source_margin = v(vdd) - v(tia_out) - @m.xcore.xstage.xmp.msky130_fd_pr__pfet_01v8[vdsat]
echo "m1_margin_v = $&m1_margin"
echo "tail_margin_v = $&tail_margin"
echo "source_margin_v = $&source_margin"

* currents
let i_m2 = 1e6*@m.xcore.xstage.xm2.msky130_fd_pr__nfet_01v8_lvt[id]
let i_rl = i_m2 - 1e6*@m.xcore.xstage.xmp.msky130_fd_pr__pfet_01v8[id]
let gm2 = 1e3*@m.xcore.xstage.xm2.msky130_fd_pr__nfet_01v8_lvt[gm]
let i_total = -1e6*i(vdd)
let i_mixer = 1e6*(i(vmi) + i(vmq))
echo "m2_ua = $&i_m2"
echo "rl_ua = $&i_rl"
echo "gm2_ms = $&gm2"
echo "supply_ua = $&i_total"
echo "mixer_refs_ua = $&i_mixer"
.endc
.end
