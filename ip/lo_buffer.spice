* LO buffer: squares one LO pair and drives a mixer quad with overlapping-high gates
.subckt lo_buffer LOP LON GATEP GATEN VDD VSS

* input squaring, LOP side
* The pins may come in with 20 ns edges, so the first inverter is long to keep
* its shoot-through current small while the input crosses its trip point. It
* trips near 0.7 V, not at mid-supply (0.71 V at tt, 0.66 V at ss, 0.77 V at
* ff), so the buffer's delay grows with the LO edge, and calibration must use
* the same edges as the reading.
XMIP1 LOP_B LOP VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=1 nf=2 ad=0.2436 as=0.4872 pd=2.26 ps=4.52 ; long L limits the crossing current
XMIN1 LOP_B LOP VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=1 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84 ; trips 0.19 V below mid-supply with the 2:1 PMOS
XMIP2 LOP_SQ LOP_B VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=2 ad=0.2436 as=0.4872 pd=2.26 ps=4.52 ; squares the first stage's slow edge
XMIN2 LOP_SQ LOP_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84 ; minimum finger

* input squaring, LON side
XMIP3 LON_B LON VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=1 nf=2 ad=0.2436 as=0.4872 pd=2.26 ps=4.52 ; matches XMIP1
XMIN3 LON_B LON VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=1 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84 ; matches XMIN1
XMIP4 LON_SQ LON_B VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=2 ad=0.2436 as=0.4872 pd=2.26 ps=4.52 ; matches XMIP2
XMIN4 LON_SQ LON_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84 ; matches XMIN2

* cross-coupled NAND pair
* A gate line rises as soon as its LO input allows, but falls only after the
* other gate line has been high for the feedback delay, so one quad gate is
* always at VDD. The feedback is taken from the gate lines themselves, which
* makes the overlap follow the drivers' own edges at every corner. It drives
* the top NMOS of each stack because it is the late input.
XMPA1 NAND_P LON_SQ VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=2 ad=0.2436 as=0.4872 pd=2.26 ps=4.52 ; same drive as the squaring inverter
XMPA2 NAND_P FB_N VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=2 ad=0.2436 as=0.4872 pd=2.26 ps=4.52 ; matches XMPA1
XMNA1 NAND_P FB_N STACK_P VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=2 ad=0.2436 as=0.4872 pd=2.26 ps=4.52 ; twice the inverter NMOS for the two-high stack
XMNA2 STACK_P LON_SQ VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=2 ad=0.2436 as=0.4872 pd=2.26 ps=4.52 ; matches XMNA1
XMPB1 NAND_N LOP_SQ VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=2 ad=0.2436 as=0.4872 pd=2.26 ps=4.52 ; matches XMPA1
XMPB2 NAND_N FB_P VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=2 ad=0.2436 as=0.4872 pd=2.26 ps=4.52 ; matches XMPA1
XMNB1 NAND_N FB_P STACK_N VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=2 ad=0.2436 as=0.4872 pd=2.26 ps=4.52 ; matches XMNA1
XMNB2 STACK_N LOP_SQ VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=2 ad=0.2436 as=0.4872 pd=2.26 ps=4.52 ; matches XMNA1

* feedback delay
* The rising gate line takes about 0.5 ns to come within 20 mV of VDD, and the
* quad source follows the higher gate, so the other gate waits that long.
XMPF1 FB_P_B GATEP VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84 ; long L for delay
XMNF1 FB_P_B GATEP VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84 ; long L for delay
XMPF2 FB_P FB_P_B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84 ; matches XMPF1
XMNF2 FB_P FB_P_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84 ; matches XMNF1
XMPF3 FB_N_B GATEN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84 ; matches XMPF1
XMNF3 FB_N_B GATEN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84 ; matches XMNF1
XMPF4 FB_N FB_N_B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84 ; matches XMPF1
XMNF4 FB_N FB_N_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84 ; matches XMNF1

* gate drivers, GATEP side
* A fast falling gate pulls the quad source down through the overlap capacitance
* faster than the other quad device can follow, and the input pair leaves
* saturation. The pull-down is therefore starved by a long NMOS with its gate on
* VDD, which stretches the fall to about 3 ns. The limiter sits below the switch,
* because above it the channel charge of the long device kicks the gate line
* 0.25 V over VDD each time the switch closes.
XMPD1 DRIVE_P NAND_P VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=2 ad=0.2436 as=0.4872 pd=2.26 ps=4.52 ; drives the output PMOS and the switch
XMND1 DRIVE_P NAND_P VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84 ; minimum finger
XMPD2 GATEP DRIVE_P VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=2 ad=0.2436 as=0.4872 pd=2.26 ps=4.52 ; rise of 0.2 to 0.35 ns into the two quad gates
XMND2 GATEP DRIVE_P SINK_P VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84 ; switch, the limiter sets the fall
XMNL1 SINK_P VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=4 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84 ; sets a fall of about 3 ns at every corner

* gate drivers, GATEN side
XMPD3 DRIVE_N NAND_N VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=2 ad=0.2436 as=0.4872 pd=2.26 ps=4.52 ; matches XMPD1
XMND3 DRIVE_N NAND_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84 ; matches XMND1
XMPD4 GATEN DRIVE_N VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=2 ad=0.2436 as=0.4872 pd=2.26 ps=4.52 ; matches XMPD2
XMND4 GATEN DRIVE_N SINK_N VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84 ; matches XMND2
XMNL2 SINK_N VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=4 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84 ; matches XMNL1

* wire estimates
Cw_lop LOP VSS 2f ; wire estimate, 20 um
Cw_lon LON VSS 2f ; wire estimate, 20 um
Cw_lop_b LOP_B VSS 0.5f ; wire estimate, 5 um
Cw_lon_b LON_B VSS 0.5f ; wire estimate, 5 um
Cw_lop_sq LOP_SQ VSS 1f ; wire estimate, 10 um
Cw_lon_sq LON_SQ VSS 1f ; wire estimate, 10 um
Cw_nand_p NAND_P VSS 0.5f ; wire estimate, 5 um
Cw_fb_p FB_P VSS 1f ; wire estimate, 10 um
Cw_fb_p_b FB_P_B VSS 0.5f ; wire estimate, 5 um
Cw_nand_n NAND_N VSS 0.5f ; wire estimate, 5 um
Cw_fb_n FB_N VSS 1f ; wire estimate, 10 um
Cw_fb_n_b FB_N_B VSS 0.5f ; wire estimate, 5 um
Cw_drive_p DRIVE_P VSS 0.5f ; wire estimate, 5 um
Cw_drive_n DRIVE_N VSS 0.5f ; wire estimate, 5 um
Cw_gatep GATEP VSS 2f ; wire estimate, 20 um with the feedback run
Cw_gaten GATEN VSS 2f ; wire estimate, 20 um with the feedback run
.ends lo_buffer
