Electrode multiplexer: current into EL at 1 MHz from seven parked 10 kOhm cells
VDD vdd 0 {vdd}
VSS vss 0 0
IBIAS vdd ibias 10u
XBIAS ibias vcm nb_sink pb_src pb_tail imix_i imix_q vdd vss pb bias
VMI imix_i 0 0.7
VMQ imix_q 0 0.7

XDUT we0 we1 we2 we3 we4 we5 we6 we7 el sense vcm sel 0 0 0 0 0 0 0 pb vdd vss emux
VSEL sel 0 {vdd}

* EL stands at the TIA's virtual ground, an ideal copy of VCM
EBUF vcm_copy 0 vcm 0 1
VEL el vcm_copy 0
VDRIVE drive vcm_copy dc 0 ac 30m
CSENSE sense 0 0.3p ; boost OTA input

* selected pin: wiring and pad only
CW0 we0 0 2p
CP0 we0 0 2p

* parked pins: 10 kOhm cell, 2 pF wiring and 2 pF pad each
RC1 drive we1 10k
CW1 we1 0 2p
CP1 we1 0 2p
RC2 drive we2 10k
CW2 we2 0 2p
CP2 we2 0 2p
RC3 drive we3 10k
CW3 we3 0 2p
CP3 we3 0 2p
RC4 drive we4 10k
CW4 we4 0 2p
CP4 we4 0 2p
RC5 drive we5 10k
CW5 we5 0 2p
CP5 we5 0 2p
RC6 drive we6 10k
CW6 we6 0 2p
CP6 we6 0 2p
RC7 drive we7 10k
CW7 we7 0 2p
CP7 we7 0 2p

.control
set num_threads=1
op
let el_vcm_mv = 1000*(v(el)-v(vcm))
let vpark_vcm_mv = 1000*(v(xdut.vpark)-v(vcm))
let vshunt_vcm_mv = 1000*(v(xdut.x_mux.vshunt)-v(vcm))
echo "el_vcm_mv = $&el_vcm_mv"
echo "vpark_vcm_mv = $&vpark_vcm_mv"
echo "vshunt_vcm_mv = $&vshunt_vcm_mv"

ac lin 1 1meg 1meg
let el_pa = 1e12*mag(i(vel))
let we_parked_mv = 1000*mag(v(we1))
let vpark_uv = 1e6*mag(v(xdut.vpark))
let vshunt_uv = 1e6*mag(v(xdut.x_mux.vshunt))
let vcm_uv = 1e6*mag(v(vcm))
echo "el_pa = $&el_pa"
echo "we_parked_mv = $&we_parked_mv"
echo "vpark_ac_uv = $&vpark_uv"
echo "vshunt_ac_uv = $&vshunt_uv"
echo "vcm_ac_uv = $&vcm_uv"
.endc
.end
