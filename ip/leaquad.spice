* Leaquad impedance readout channel
.include tia_core.spice
.include emux.spice

* The electrodes reach the TIA through the multiplexer, whose select lines SW0 to
* SW7 come from leaquad_ctrl.
.subckt leaquad VDD VSS IBIAS WE0 WE1 WE2 WE3 WE4 WE5 WE6 WE7 SW0 SW1 SW2 SW3 SW4 SW5 SW6 SW7 RANGE VCM LOIP LOIN LOQP LOQN VXP VXN VYP VYN
X_channel VDD VSS IBIAS EL WE0 WE1 WE2 WE3 WE4 WE5 WE6 WE7 SW0 SW1 SW2 SW3 SW4 SW5 SW6 SW7 RANGE VCM LOIP LOIN LOQP LOQN VXP VXN VYP VYN GATE GATE GATE_R GATE_R VPARK VPARK leaquad_loops
.ends leaquad

* The same channel with the TIA's input EL brought out, for the drawn core's own
* bench alone. With no pin selected the multiplexer ties SENSE to EL and the loop
* holds EL. Every reading of the chip goes through a WE pin instead.
.subckt leaquad_el VDD VSS IBIAS EL WE0 WE1 WE2 WE3 WE4 WE5 WE6 WE7 SW0 SW1 SW2 SW3 SW4 SW5 SW6 SW7 RANGE VCM LOIP LOIN LOQP LOQN VXP VXN VYP VYN
X_channel VDD VSS IBIAS EL WE0 WE1 WE2 WE3 WE4 WE5 WE6 WE7 SW0 SW1 SW2 SW3 SW4 SW5 SW6 SW7 RANGE VCM LOIP LOIN LOQP LOQN VXP VXN VYP VYN GATE GATE GATE_R GATE_R VPARK VPARK leaquad_loops
.ends leaquad_el

* The channel with both boost loops open at the M2 gates and the VPARK buffer's
* loop open between its output and its inverting input, so that the loop benches
* can break them. leaquad above joins each pair.
.subckt leaquad_loops VDD VSS IBIAS EL WE0 WE1 WE2 WE3 WE4 WE5 WE6 WE7 SW0 SW1 SW2 SW3 SW4 SW5 SW6 SW7 RANGE VCM LOIP LOIN LOQP LOQN VXP VXN VYP VYN GATE BOOST GATE_R BOOST_R VPARK VPARK_FB

X_bias IBIAS VCM NB_SINK PB_SRC PB_TAIL IMIX_I IMIX_Q VDD VSS PB bias
X_emux WE0 WE1 WE2 WE3 WE4 WE5 WE6 WE7 EL SENSE VCM SW0 SW1 SW2 SW3 SW4 SW5 SW6 SW7 PB VDD VSS VPARK VPARK_FB emux_loop
X_core EL SENSE VCM TIA_OUT REF_RAW VDD VSS NB_SINK PB_SRC PB_TAIL GATE BOOST GATE_R BOOST_R RANGE tia_core
X_ref REF_RAW REF VDD VSS ref_filter
X_lo_i LOIP LOIN GATE_IP GATE_IN VDD VSS lo_buffer
X_lo_q LOQP LOQN GATE_QP GATE_QN VDD VSS lo_buffer
X_mixer_i TIA_OUT REF GATE_IP GATE_IN VXP VXN VDD VSS IMIX_I mixer
X_mixer_q TIA_OUT REF GATE_QP GATE_QN VYP VYN VDD VSS IMIX_Q mixer

* wire estimates between blocks
Cw_tia_out TIA_OUT VSS 20f ; wire estimate, 200 um to both mixers
Cw_ref REF VSS 20f ; wire estimate, 200 um to both mixers
Cw_imix_i IMIX_I VSS 45f ; wire estimate, 450 um from the bias block
Cw_imix_q IMIX_Q VSS 45f ; wire estimate, 450 um from the bias block
Cw_bias_lines NB_SINK VSS 30f ; wire estimate, 300 um from the bias block
Cw_pb PB VSS 50f ; wire estimate, 500 um to the filters and the multiplexer
Cw_psrc PB_SRC VSS 3f ; wire estimate, 30 um from its filter
Cw_ptail PB_TAIL VSS 20f ; wire estimate, 200 um from the bias block
Cw_vcm VCM VSS 20f ; wire estimate, 200 um from the bias block
Cw_ibias IBIAS VSS 10f ; wire estimate, 100 um from the pad
Cw_sense SENSE VSS 10f ; wire estimate, 100 um from the multiplexer
Cw_lo_i LOIP VSS 10f ; wire estimate, 100 um from the pads
Cw_lo_ib LOIN VSS 10f ; wire estimate, 100 um from the pads
Cw_lo_q LOQP VSS 10f ; wire estimate, 100 um from the pads
Cw_lo_qb LOQN VSS 10f ; wire estimate, 100 um from the pads
Cw_gate_ip GATE_IP VSS 3f ; wire estimate, 30 um from the buffer to the quad
Cw_gate_in GATE_IN VSS 3f ; wire estimate, 30 um from the buffer to the quad
Cw_gate_qp GATE_QP VSS 3f ; wire estimate, 30 um from the buffer to the quad
Cw_gate_qn GATE_QN VSS 3f ; wire estimate, 30 um from the buffer to the quad
.ends leaquad_loops
