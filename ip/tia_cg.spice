* common-gate TIA stage

.subckt tia_cg EL GATE OUT VDD VSS NB_SINK PB_SRC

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
XRL VDD OUT VSS sky130_fd_pr__res_high_po w=1.41 l=309.3 ; 71.5 kOhm, sets the transimpedance
XMP OUT PB_SRC VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=4 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 ; 8 units of the master's 10 um finger, 13.3 uA
.ends tia_cg
