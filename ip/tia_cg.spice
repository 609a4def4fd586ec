* common-gate TIA stage

.subckt tia_cg EL GATE OUT VDD VSS NB_SINK PB_SRC RANGE RANGE_B

* common-gate device
* lvt keeps the gate about 0.55 V above EL, inside the boost output range. W is kept
* small because Cgd couples the whole TIA_OUT swing back onto the boost output.
XM2 OUT GATE EL VSS sky130_fd_pr__nfet_01v8_lvt w=28 l=0.35 nf=4 ad=4.06 as=6.09 pd=29.16 ps=43.74 ; 20 uA, gm about 0.39 mS at 85 C

* sink at EL
* The long device shows about twice the textbook thermal noise in these models, so we
* degenerate it. That halves its noise current at the cost of 0.15 V of headroom.
XM1 EL NB_SINK SINK VSS sky130_fd_pr__nfet_01v8 w=36 l=8 nf=4 ad=5.22 as=7.83 pd=37.16 ps=55.74 ; 4 units of the bias diode's 9 um finger, 20 uA
XRS SINK VSS VSS sky130_fd_pr__res_high_po w=1.41 l=32 ; 7.6 kOhm, 0.15 V drop, the bias block's degeneration unit

* load and PMOS source
XRL VDD OUT VSS sky130_fd_pr__res_high_po w=1.41 l=323 ; 74.5 kOhm, sets the transimpedance, and 0.52 V of drop keeps the PMOS source out of triode at ff with XMPS in its drain
XMP SRC_D PB_SRC VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=4 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 ; 8 units of the master's 10 um finger, 13.3 uA

* low range (RANGE high)
* The PMOS source is switched off in its drain, not at its gate, because a switch in the
* gate line would put its own thermal noise on the source in the high range. R_L in
* parallel with XRX then carries all of M2's current, which the extra sink raises to
* 35 uA, so TIA_OUT sits about 0.25 V under VDD and 20 uA peak leaves M2 conducting.
XMPS SRC_D RANGE OUT VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16 ; about 5 mV at 13.3 uA, little capacitance at TIA_OUT
XMPX RX_TOP RANGE_B VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 ; a few mV at 35 uA
XRX RX_TOP OUT VSS sky130_fd_pr__res_high_po w=1.41 l=33.2 ; 7.9 kOhm, with R_L 7.1 kOhm, 20 dB under the high range
XMNX EL RANGE SINK_X_D VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16 ; under 2 mV at 15 uA
XM1X SINK_X_D NB_SINK SINK_X VSS sky130_fd_pr__nfet_01v8 w=27 l=8 nf=3 ad=4.35 as=4.35 pd=29.9 ps=29.9 ; 3 units of the bias diode's finger, 15 uA
XRSX SINK_X VSS VSS sky130_fd_pr__res_high_po w=1.41 l=42.9 ; 10.1 kOhm, the same 0.15 V as XRS

* low-range compensation
* With R_L at a tenth, M2's Miller capacitance at GATE falls by about 0.2 pF and
* the boost loops cross higher, so the low range switches that much back in, with
* the OTA's own zero. The switch sits between the capacitor and VSS, where its
* gate sees the whole supply. At GATE, mid-supply with body effect, it would barely
* conduct at ss and cold and leave the loops short of margin.
XRZX GATE CZX VSS sky130_fd_pr__res_high_po w=0.35 l=49.7 ; 50.4 kOhm, the OTA's RZ CC time constant, narrow so that the high range sees little of its capacitance
XCCX CZX SWC sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; 0.2 pF, bottom plate on the switch side
XMNC SWC RANGE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; about 430 Ohm at ss, 1.7 V, 0 C and at ff, 85 C, in series with XRZX
.ends tia_cg
