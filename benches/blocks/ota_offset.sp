boost OTA input offset, read as EL minus VCM with the cartridge removed
.include ../../ip/tia_core.spice
VDD vdd 0 {vdd}
VSS vss 0 0
IBIAS vdd ibias 10u
XBIAS ibias vcm nb_sink pb_src pb_tail imix_i imix_q vdd vss pb bias
XCORE el el vcm tia_out ref_raw vdd vss nb_sink pb_src pb_tail gate gate gate_r gate_r range tia_core
Vrange range 0 0
VMI imix_i 0 0.7
VMQ imix_q 0 0.7
CEL el 0 2p
CLOAD tia_out 0 60f
CREF ref_raw 0 10f

.control
set num_threads=1
op
let os_main = 1000*(v(el)-v(vcm))
let os_replica = 1000*(v(xcore.el_r)-v(vcm))
let gate = v(gate)
echo "os_main_mv = $&os_main"
echo "os_replica_mv = $&os_replica"
echo "gate_v = $&gate"
echo "tia_out_v = $&v(tia_out)"
echo "ref_raw_v = $&v(ref_raw)"
if gate lt 0.15
  echo "Error: boost output railed low"
end
if gate gt v(vdd) - 0.15
  echo "Error: boost output railed high"
end
.endc
.end
