* TIA input noise at 1 MHz by device, as tia_noise with a 10 kOhm noiseless source on WE0
.include ../common/tia.sp

E_buffer vcm_copy 0 VCM 0 1
R_source WE0 vcm_copy 10k noisy=0
I_test 0 WE0 dc 0 ac 1

.control
set num_threads=1
set el_node = x_dut.el
op
.include ../common/op_proof.ctl
.include ../common/pin_proof.ctl

* one point with a summary, so noise1 holds each device's share of onoise
noise v(x_dut.x_channel.tia_out, x_dut.x_channel.ref) I_test lin 1 1meg 1meg 1
setplot noise1

* Every share is referred to the input by the same transimpedance, that of the total.
let refer = 1e12*inoise_spectrum/onoise_spectrum
set stage = x_dut.x_channel.x_core.xstage
set boost = x_dut.x_channel.x_core.xboost
set bias = x_dut.x_channel.x_bias
set replica = x_dut.x_channel.x_core.xstage_r

* main stage
let m1 = onoise.m.{$stage}.xm1.msky130_fd_pr__nfet_01v8
let m2 = onoise.m.{$stage}.xm2.msky130_fd_pr__nfet_01v8_lvt
let mp = onoise.m.{$stage}.xmp.msky130_fd_pr__pfet_01v8
let rs = sqrt(onoise_r.{$stage}.xrs.rbody^2 + onoise_r.{$stage}.xrs.rhead^2)
let rl = sqrt(onoise_r.{$stage}.xrl.rbody^2 + onoise_r.{$stage}.xrl.rhead^2)

* main boost OTA
let ma = onoise.m.{$boost}.xma.msky130_fd_pr__pfet_01v8
let mb = onoise.m.{$boost}.xmb.msky130_fd_pr__pfet_01v8
let mc = onoise.m.{$boost}.xmc.msky130_fd_pr__nfet_01v8
let md = onoise.m.{$boost}.xmd.msky130_fd_pr__nfet_01v8
let rc = sqrt(onoise_r.{$boost}.xrc.rbody^2 + onoise_r.{$boost}.xrc.rhead^2)
let rd = sqrt(onoise_r.{$boost}.xrd.rbody^2 + onoise_r.{$boost}.xrd.rhead^2)
let mt = onoise.m.{$boost}.xmt.msky130_fd_pr__pfet_01v8

* gate-line filters of the sink and the source
let rf_n = sqrt(onoise_r.{$bias}.xrf_n.rbody^2 + onoise_r.{$bias}.xrf_n.rhead^2)
let rf_s = sqrt(onoise_r.{$bias}.xrf_s.rbody^2 + onoise_r.{$bias}.xrf_s.rhead^2)

* WE0's force and sense switches, in series with the input and ahead of the OTA
set pin = x_dut.x_channel.x_emux.x_pin0
let force = sqrt(onoise.m.{$pin}.xs1.msky130_fd_pr__nfet_01v8^2 + onoise.m.{$pin}.xs2.msky130_fd_pr__nfet_01v8^2)
let sense = sqrt(onoise.m.{$pin}.xt1.msky130_fd_pr__nfet_01v8^2 + onoise.m.{$pin}.xt2.msky130_fd_pr__nfet_01v8^2)

* replica stage, through the reference filter
let replica = onoise.m.{$replica}.xm1.msky130_fd_pr__nfet_01v8^2 + onoise.m.{$replica}.xmp.msky130_fd_pr__pfet_01v8^2
let replica = replica + onoise_r.{$replica}.xrs.rbody^2 + onoise_r.{$replica}.xrl.rbody^2

* the bias block's own devices, filters aside
let bias_fets = onoise.m.{$bias}.xmn0.msky130_fd_pr__nfet_01v8^2 + onoise.m.{$bias}.xmn1.msky130_fd_pr__nfet_01v8^2
let bias_fets = bias_fets + onoise.m.{$bias}.xmnv.msky130_fd_pr__nfet_01v8^2 + onoise.m.{$bias}.xmp0.msky130_fd_pr__pfet_01v8^2
let bias_fets = bias_fets + onoise.m.{$bias}.xmpi.msky130_fd_pr__pfet_01v8^2 + onoise.m.{$bias}.xmpq.msky130_fd_pr__pfet_01v8^2
let bias_fets = bias_fets + onoise.m.{$bias}.xmpv.msky130_fd_pr__pfet_01v8^2
let bias_own = bias_fets
foreach resistor xrf_t xrf_v xrs0a xrs0b xrs1a xrs1b xrsva xrsvb xrv_bot xrv_top
  let bias_own = bias_own + onoise_r.{$bias}.{$resistor}.rbody^2 + onoise_r.{$bias}.{$resistor}.rhead^2
end

* groups, input-referred in pA/rtHz
let noise_total_pa = inoise_spectrum*1e12
let noise_source_pa = refer*mp
let noise_m1_pa = refer*m1
let noise_rs_pa = refer*rs
let noise_sink_pa = refer*sqrt(m1^2 + rs^2)
let noise_pair_pa = refer*sqrt(ma^2 + mb^2)
let noise_mirror_pa = refer*sqrt(mc^2 + md^2 + rc^2 + rd^2)
let noise_load_pa = refer*rl
let noise_filters_pa = refer*sqrt(rf_n^2 + rf_s^2)
let noise_m2_pa = refer*m2
let noise_tail_pa = refer*mt
let noise_bias_own_pa = refer*sqrt(bias_own)
let noise_force_pa = refer*force
let noise_sense_pa = refer*sense
let noise_replica_pa = refer*sqrt(replica)
let listed = noise_source_pa^2 + noise_sink_pa^2 + noise_pair_pa^2 + noise_mirror_pa^2
let listed = listed + noise_load_pa^2 + noise_filters_pa^2
let noise_rest_pa = sqrt(abs(noise_total_pa^2 - listed))

echo "noise_total_pa = $&noise_total_pa"
echo "noise_source_pa = $&noise_source_pa"
echo "noise_sink_pa = $&noise_sink_pa"
echo "noise_m1_pa = $&noise_m1_pa"
echo "noise_rs_pa = $&noise_rs_pa"
echo "noise_pair_pa = $&noise_pair_pa"
echo "noise_mirror_pa = $&noise_mirror_pa"
echo "noise_load_pa = $&noise_load_pa"
echo "noise_filters_pa = $&noise_filters_pa"
echo "noise_m2_pa = $&noise_m2_pa"
echo "noise_tail_pa = $&noise_tail_pa"
echo "noise_bias_own_pa = $&noise_bias_own_pa"
echo "noise_force_pa = $&noise_force_pa"
echo "noise_sense_pa = $&noise_sense_pa"
echo "noise_replica_pa = $&noise_replica_pa"
echo "noise_rest_pa = $&noise_rest_pa"
.endc
.end
