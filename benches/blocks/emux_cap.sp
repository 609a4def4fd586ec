Electrode multiplexer: capacitance at EL and SENSE, one pin selected and none
VDD vdd 0 {vdd}
VSS vss 0 0
IBIAS vdd ibias 10u
XBIAS ibias vcm nb_sink pb_src pb_tail imix_i imix_q vdd vss pb bias
VMI imix_i 0 0.7
VMQ imix_q 0 0.7

XDUT we0 we1 we2 we3 we4 we5 we6 we7 el sense vcm sel 0 0 0 0 0 0 0 pb vdd vss emux
VSEL sel 0 {vdd}

* EL and SENSE move together, as the boost loop holds both at the WE pin. The
* selected pin floats, since its pad and wiring belong to the electrode, and the
* parked pins sit at VCM.
EBUF vcm_copy 0 vcm 0 1
VEL el vcm_copy dc 0 ac 1
VSN sense vcm_copy dc 0 ac 1
VW1 we1 vcm_copy 0
VW2 we2 vcm_copy 0
VW3 we3 vcm_copy 0
VW4 we4 vcm_copy 0
VW5 we5 vcm_copy 0
VW6 we6 vcm_copy 0
VW7 we7 vcm_copy 0

.control
set num_threads=1
let w = 2*pi*1e6

* WE0 selected
op
let vdd_v = v(vdd)
set vdd_v = "$&vdd_v"
let el_vcm_mv = 1000*(v(el)-v(vcm))
let we0_vcm_mv = 1000*(v(we0)-v(vcm))
echo "el_vcm_mv = $&el_vcm_mv"
echo "we0_vcm_mv = $&we0_vcm_mv"
ac lin 1 1meg 1meg
let c_el_sel = 1e12*abs(imag(i(vel)))/w
let c_sense_sel = 1e12*abs(imag(i(vsn)))/w
echo "c_el_selected_pf = $&c_el_sel"
echo "c_sense_selected_pf = $&c_sense_sel"

* none selected, SENSE tied to EL
alter @vsel[dc] = 0
op
echo "tie_gate_v = $&v(xdut.x_mux.tied)"
ac lin 1 1meg 1meg
let c_el_none = 1e12*abs(imag(i(vel)))/w
let c_sense_none = 1e12*abs(imag(i(vsn)))/w
echo "c_el_none_pf = $&c_el_none"
echo "c_sense_none_pf = $&c_sense_none"
.endc
.end
