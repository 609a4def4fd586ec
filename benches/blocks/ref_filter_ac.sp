reference filter pole, loaded by both mixers
VDD vdd 0 {vdd}
VIN in 0 {tia_out_v} AC 1
XDUT in ref vdd 0 ref_filter

* I and Q mixers on REF, LO held static
VLEVEL cm 0 {tia_out_v}
VLOP lop 0 {vdd}
VLON lon 0 0
IREFI vdd irefi 10u
IREFQ vdd irefq 10u
XMI cm ref lop lon oip oin vdd 0 irefi mixer
XMQ cm ref lop lon oqp oqn vdd 0 irefq mixer
CIP oip 0 2p
CIN oin 0 2p
CQP oqp 0 2p
CQN oqn 0 2p

.control
set num_threads=1
op
let ref_v = v(ref)
print ref_v
if abs(v(ref) - v(in)) > 1m
  echo "Error: reference filter carries DC current"
end

ac dec 50 1k 10meg
let mag = abs(v(ref))
meas ac pole_hz when mag=0.70711 fall=1
meas ac atten_1meg_db find vdb(ref) at=1meg
let pole_khz = pole_hz/1000
print pole_khz
.endc
.end
