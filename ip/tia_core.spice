* main and replica TIA with their boost loops
.include tia_cg.spice
.include boost_ota.spice

* Each boost loop leaves tia_core open between the OTA output (BOOST) and the
* M2 gate (GATE), both ports of the drawn leaves. The channel joins them, and
* the loop bench puts its probe there.
.subckt tia_core EL SENSE VCM TIA_OUT REF_RAW VDD VSS NB_SINK PB_SRC PB_TAIL GATE BOOST GATE_R BOOST_R RANGE

* main stage
* SENSE drives the inverting input, so the electrode going up pulls the M2 gate down
* and M2 takes less current. That is the sense that multiplies M2's transconductance.
* SENSE is the selected electrode pin, reached through the multiplexer's sense switch,
* which carries no current, so the loop holds the pin itself and the force switch's
* resistance is divided by the loop gain. With no electrode selected SENSE is tied to EL.
XSTAGE EL GATE TIA_OUT VDD VSS NB_SINK PB_SRC RANGE RANGE_B tia_cg
XBOOST VCM SENSE BOOST VDD VSS PB_TAIL boost_ota

* replica stage
XSTAGE_R EL_R GATE_R REF_RAW VDD VSS NB_SINK PB_SRC RANGE RANGE_B tia_cg
XBOOST_R VCM EL_R BOOST_R VDD VSS PB_TAIL boost_ota

* range inverter
* Both stages switch together, so that REF_RAW follows TIA_OUT in either range.
XMRP RANGE_B RANGE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ; drives six switch gates
XMRN RANGE_B RANGE VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ; half the PMOS width, for a trip point near mid-supply

* replica EL load
* The replica EL gets the 2 pF of the electrode wiring and no resistor. Its loop is then
* the main loop with the cartridge removed, which is already checked for phase margin,
* and no DC current can flow that would shift REF_RAW away from TIA_OUT.
XCEL_R EL_R VSS sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6 m=4 ; 2.0 pF in four drawn units

* VCM decoupling at the OTA inputs
XCVCM VCM VSS sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6 m=4 ; 2.0 pF in four drawn units
.ends tia_core
