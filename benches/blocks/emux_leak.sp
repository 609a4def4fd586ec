Electrode multiplexer: DC leakage into EL and SENSE from seven parked pins at VCM +- 30 mV
VDD vdd 0 {vdd}
VSS vss 0 0
IBIAS vdd ibias 10u
XBIAS ibias vcm nb_sink pb_src pb_tail imix_i imix_q vdd vss pb bias
VMI imix_i 0 0.7
VMQ imix_q 0 0.7

XDUT we0 we1 we2 we3 we4 we5 we6 we7 el sense vcm sel 0 0 0 0 0 0 0 pb vdd vss emux
VSEL sel 0 {vdd}

* EL and SENSE at VCM, the selected pin between them, the parked pins offset
EBUF vcm_copy 0 vcm 0 1
VEL el vcm_copy 0
VSN sense vcm_copy 0
VOFF parked vcm_copy 30m
VW1 we1 parked 0
VW2 we2 parked 0
VW3 we3 parked 0
VW4 we4 parked 0
VW5 we5 parked 0
VW6 we6 parked 0
VW7 we7 parked 0

.control
set num_threads=1

* parked pins 30 mV above VCM
op
let el_vcm_mv = 1000*(v(el)-v(vcm))
let vpark_vcm_mv = 1000*(v(xdut.vpark)-v(vcm))
echo "el_vcm_mv = $&el_vcm_mv"
echo "vpark_vcm_mv_high = $&vpark_vcm_mv"
let el_high = 1e12*i(vel)
let sense_high = 1e12*i(vsn)
echo "el_leak_high_pa = $&el_high"
echo "sense_leak_high_pa = $&sense_high"
set el_high = "$&el_high"
set sense_high = "$&sense_high"

* and 30 mV below
alter @voff[dc] = -30m
op
let vpark_vcm_mv = 1000*(v(xdut.vpark)-v(vcm))
echo "vpark_vcm_mv_low = $&vpark_vcm_mv"
let el_low = 1e12*i(vel)
let sense_low = 1e12*i(vsn)
echo "el_leak_low_pa = $&el_low"
echo "sense_leak_low_pa = $&sense_low"

* worst of the two
let el_high = $el_high
let sense_high = $sense_high
let el_worst = abs(el_high)
if abs(el_low) gt el_worst
  let el_worst = abs(el_low)
end
let sense_worst = abs(sense_high)
if abs(sense_low) gt sense_worst
  let sense_worst = abs(sense_low)
end
echo "el_leak_pa = $&el_worst"
echo "sense_leak_pa = $&sense_worst"
.endc
.end
