* electrode multiplexer: eight WE pins onto EL and SENSE, parked pins held at VPARK

* One pin: a T-switch force path to EL, a T-switch sense path to SENSE and a
* 1 MOhm park path. The series switches see the electrode at VCM, so NMOS alone
* conducts well. Their gates come from VGATE, a filtered copy of VDD, because the
* gate-channel capacitance of an on switch (about 90 fF) would otherwise put about
* 0.6 nA/mV of VDD ripple at 1 MHz into EL.
.subckt emux_pin WE EL SENSE VPARK VSHUNT SW VGATE VDD VSS

* gate drive
* PARK is NOR(SW, SWD), so the shunts close only after the series switches have
* opened and open before they close.
XIN1 SWB SW VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; drives only XIN2, XIP2
XIP1 SWB SW VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; twice XIN1, for the PMOS mobility
XIN2 SWD SWB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 0.2 pF of series gates
XIP2 SWD SWB VGATE VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; source on VGATE, well on VDD so it never floats
XNP1 NORP SW VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; two in series, so twice XIP1
XNP2 PARK SWD NORP VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNN1 PARK SW VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; PARK drives three small shunt gates
XNN2 PARK SWD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* force path
XS1 MID SWD WE VSS sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 ; 45 Ohm each at ss, 1.7 V, 85 C
XS2 EL SWD MID VSS sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 ; two drain strips on EL for the least junction
XSH MID PARK VSHUNT VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; a few kOhm against MOhm of off XS1

* sense path
* No current flows here, so the switches are small. Their R_on and the OTA's
* input capacitance must stay far above the boost loop's crossover.
XT1 SMID SWD WE VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; about 0.5 kOhm each at ss, 1.7 V, 85 C
XT2 SENSE SWD SMID VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; matches XT1
XTH SMID PARK VSHUNT VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as XSH

* park path
XRP WE PR VSS sky130_fd_pr__res_high_po w=0.35 l=1026 ; 1 MOhm, 160 Hz with 1 nF of C_DL
XSP PR PARK VPARK VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; on the VPARK end, off while selected

* drain-source coupling of the series switches
* The models give an off switch almost no drain-source capacitance. The metal1
* strips over its contacts face each other across every finger, estimated at
* 0.05 fF per um of width.
Cds_s1 WE MID 2f ; estimate
Cds_s2 MID EL 2f ; estimate
Cds_t1 WE SMID 0.2f ; estimate
Cds_t2 SMID SENSE 0.2f ; estimate
Cds_park PR VPARK 0.05f ; estimate

Cw_mid MID VSS 2f ; wire estimate, 20 um
Cw_smid SMID VSS 1f ; wire estimate, 10 um
Cw_gate SWD VSS 5f ; wire estimate, 50 um to both paths
Cw_park PARK VSS 5f ; wire estimate, 50 um
.ends emux_pin

* The multiplexer with the VPARK buffer's feedback open between its output
* (VPARK) and its inverting input (FB). emux below joins them, and the loop
* bench puts its probe there.
.subckt emux_loop WE0 WE1 WE2 WE3 WE4 WE5 WE6 WE7 EL SENSE VCM SW0 SW1 SW2 SW3 SW4 SW5 SW6 SW7 PB VDD VSS VPARK FB

* pins
X_pin0 WE0 EL SENSE VPARK VSHUNT SW0 VGATE VDD VSS emux_pin
X_pin1 WE1 EL SENSE VPARK VSHUNT SW1 VGATE VDD VSS emux_pin
X_pin2 WE2 EL SENSE VPARK VSHUNT SW2 VGATE VDD VSS emux_pin
X_pin3 WE3 EL SENSE VPARK VSHUNT SW3 VGATE VDD VSS emux_pin
X_pin4 WE4 EL SENSE VPARK VSHUNT SW4 VGATE VDD VSS emux_pin
X_pin5 WE5 EL SENSE VPARK VSHUNT SW5 VGATE VDD VSS emux_pin
X_pin6 WE6 EL SENSE VPARK VSHUNT SW6 VGATE VDD VSS emux_pin
X_pin7 WE7 EL SENSE VPARK VSHUNT SW7 VGATE VDD VSS emux_pin

* tie from SENSE to EL
* TIE is NOR(SW0..SW7), made here rather than in the logic, so that SENSE is
* tied to EL whenever no pin is selected, also while VDD ramps and the logic's
* flip-flops hold anything. Two four-input NORs and a NAND give TIEB.
XNA1 NOR_LO SW0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; one small gate load
XNA2 NOR_LO SW1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNA3 NOR_LO SW2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNA4 NOR_LO SW3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPA1 NA1 SW0 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; four in series, a few ns against the 250 ns gap
XPA2 NA2 SW1 NA1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPA3 NA3 SW2 NA2 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPA4 NOR_LO SW3 NA3 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNB1 NOR_HI SW4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; as XNA1
XNB2 NOR_HI SW5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNB3 NOR_HI SW6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNB4 NOR_HI SW7 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPB1 NB1 SW4 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; as XPA1
XPB2 NB2 SW5 NB1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPB3 NB3 SW6 NB2 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPB4 NOR_HI SW7 NB3 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTN1 TIEB NOR_LO NT VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; two in series, so twice XTIN2
XTN2 NT NOR_HI VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTP1 TIEB NOR_LO VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTP2 TIEB NOR_HI VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTIN2 TIED TIEB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; drives one small gate
XTIP2 TIED TIEB VGATE VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; source on VGATE, well on VDD
XTIE SENSE TIED EL VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; about 0.3 kOhm, carries no current
Cds_tie SENSE EL 0.2f ; estimate

* gate rail
* 500 kOhm and 5 pF put the corner at 64 kHz. A select draws about 0.2 pC, which
* takes 40 mV off VGATE for a few microseconds.
XRG VDD VGATE VSS sky130_fd_pr__res_high_po w=0.35 l=513 ; 500 kOhm
XCG VGATE VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50 ; 5 pF
* bottom plate of XCG on VSS, so it needs no line of its own

* VPARK buffer
* A five-transistor OTA in unity gain, compensated by its load capacitor. The lvt
* pair keeps the tail out of the triode region at VCM of 0.42 V. The tail follows
* the millivolts of VPARK ripple at 1 MHz, and the pair's gate capacitance would
* carry them onto VCM and so onto EL. The pair's well is therefore on VDD rather
* than on TAIL, and VCM reaches the pair through its own RC.
XRV VCM VCMF VSS sky130_fd_pr__res_high_po w=0.35 l=1026 ; 1 MOhm, no DC current
XCV VCMF VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22 ; 1 pF, 160 kHz
* bottom plate of XCV on VSS, so it needs no line of its own
XMT TAIL PB VDD VDD sky130_fd_pr__pfet_01v8 w=30 l=4 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58 ; 5 uA, half of the bias master, so that VPARK keeps up with VCM at start-up
XMA MIR VCMF TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=3 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 ; weak inversion, 72 um2 for a 3 sigma offset of about 6 mV
XMB VPARK FB TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=3 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 ; matches XMA
XMC MIR MIR VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; long for output resistance, 64 um2 for matching
XMD VPARK MIR VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; matches XMC

* VPARK decoupling
* The park resistors of seven parked pins put about 0.2 uA at 1 MHz into VPARK.
* The shunts, whose ripple reaches EL, hang on VSHUNT behind a further RC, which
* carries no DC current.
XCP VPARK VSS sky130_fd_pr__cap_mim_m3_1 w=100 l=100 ; 20 pF, so that the ripple that the tail carries toward VCM is halved
* bottom plate of XCP on VSS, so it needs no line of its own
XRS VPARK VSHUNT VSS sky130_fd_pr__res_high_po w=0.35 l=1026 ; 1 MOhm
XCS VSHUNT VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50 ; 5 pF, 32 kHz with XRS
* bottom plate of XCS on VSS, so it needs no line of its own

Cw_el EL VSS 20f ; wire estimate, 200 um past the eight pins
Cw_sense SENSE VSS 20f ; wire estimate, 200 um past the eight pins
Cw_vpark VPARK VSS 20f ; wire estimate, 200 um
Cw_vshunt VSHUNT VSS 20f ; wire estimate, 200 um
Cw_vgate VGATE VSS 20f ; wire estimate, 200 um
Cw_vcm VCM VSS 5f ; wire estimate, 50 um
Cw_tie NOR_LO VSS 2f ; wire estimate, 20 um
Cw_tie4 NOR_HI VSS 2f ; wire estimate, 20 um
Cw_sel0 SW0 VSS 1f ; wire estimate, 10 um of each select line to the NOR
Cw_sel1 SW1 VSS 1f
Cw_sel2 SW2 VSS 1f
Cw_sel3 SW3 VSS 1f
Cw_sel4 SW4 VSS 1f
Cw_sel5 SW5 VSS 1f
Cw_sel6 SW6 VSS 1f
Cw_sel7 SW7 VSS 1f
Cw_pb PB VSS 5f ; wire estimate, 50 um
.ends emux_loop

.subckt emux WE0 WE1 WE2 WE3 WE4 WE5 WE6 WE7 EL SENSE VCM SW0 SW1 SW2 SW3 SW4 SW5 SW6 SW7 PB VDD VSS
X_mux WE0 WE1 WE2 WE3 WE4 WE5 WE6 WE7 EL SENSE VCM SW0 SW1 SW2 SW3 SW4 SW5 SW6 SW7 PB VDD VSS VPARK VPARK emux_loop
.ends emux
