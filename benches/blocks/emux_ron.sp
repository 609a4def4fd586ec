Electrode multiplexer: R_on of the selected force and sense paths at EL = VCM
VDD vdd 0 {vdd}
VSS vss 0 0
IBIAS vdd ibias 10u
XBIAS ibias vcm nb_sink pb_src pb_tail imix_i imix_q vdd vss pb bias
VMI imix_i 0 0.7
VMQ imix_q 0 0.7

XDUT we0 we1 we2 we3 we4 we5 we6 we7 el sense vcm sel 0 0 0 0 0 0 0 pb vdd vss emux
VSEL sel 0 {vdd}

* EL held at VCM through an ideal copy, so that the test current stays off VCM
EBUF vcm_copy 0 vcm 0 1
VEL el vcm_copy 0
IFORCE 0 we0 dc 0 ac 0
ISENSE 0 sense dc 0 ac 0

.control
set num_threads=1
op
let el_vcm_mv = 1000*(v(el)-v(vcm))
let vpark_vcm_mv = 1000*(v(xdut.vpark)-v(vcm))
echo "el_vcm_mv = $&el_vcm_mv"
echo "vcm_v = $&v(vcm)"
echo "vpark_vcm_mv = $&vpark_vcm_mv"
echo "vgate_v = $&v(xdut.x_mux.vgate)"
echo "tail_ua = $&@m.xdut.x_mux.xmt.msky130_fd_pr__pfet_01v8[id]"
echo "pb_v = $&v(pb)"

* force path: test current into WE0, out through EL's source
alter @iforce[acmag] = 1
ac lin 1 10 10
let ron_force_ohm = real(v(we0)-v(el))
echo "ron_force_ohm = $&ron_force_ohm"

* sense path: test current into SENSE, out through WE0 and the force path
alter @iforce[acmag] = 0
alter @isense[acmag] = 1
ac lin 1 10 10
let ron_sense_ohm = real(v(sense)-v(we0))
echo "ron_sense_ohm = $&ron_sense_ohm"
.endc
.end
