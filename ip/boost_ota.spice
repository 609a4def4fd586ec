* gain-boost OTA for the common-gate stage

.subckt boost_ota INP INN OUT VDD VSS PB_TAIL

* tail
XMT TAIL PB_TAIL VDD VDD sky130_fd_pr__pfet_01v8 w=120 l=4 nf=12 ad=17.4 as=20.3 pd=123.5 ps=144.1 ; 20 uA, 2x the bias master

* input pair
* The pair sits in its own well tied to TAIL. Without the body effect V_SG drops by
* about 60 mV, which the tail needs at ss and 1.7 V.
XMA MIR INP TAIL TAIL sky130_fd_pr__pfet_01v8 w=96 l=0.5 nf=12 ad=13.92 as=16.24 pd=99.48 ps=116.1 ; WL 48 um^2 for offset, L 0.5 for gain
XMB OUT INN TAIL TAIL sky130_fd_pr__pfet_01v8 w=96 l=0.5 nf=12 ad=13.92 as=16.24 pd=99.48 ps=116.1 ; WL 48 um^2 for offset, L 0.5 for gain

* mirror load
* The degeneration lifts MIR to the M2 gate voltage, so both halves of the pair see the
* same drain voltage and the systematic offset stays under 1 mV. It also cuts the
* mirror noise. A larger mirror moves its pole close to the loop crossover.
XMC MIR MIR SC VSS sky130_fd_pr__nfet_01v8 w=3 l=1.5 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 ; small, keeps the mirror pole above 40 MHz
XMD OUT MIR SD VSS sky130_fd_pr__nfet_01v8 w=3 l=1.5 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 ; small, keeps the mirror pole above 40 MHz
XRC SC VSS VSS sky130_fd_pr__res_high_po w=1.41 l=78.7 ; 18.4 kOhm, 0.18 V
XRD SD VSS VSS sky130_fd_pr__res_high_po w=1.41 l=78.7 ; 18.4 kOhm, 0.18 V

* compensation
* The zero sits at about 16 MHz, below the EL pole that a pad and ESD add with the
* cartridge removed (about 17 MHz with 4 pF at EL), so that loop keeps 60 degrees.
XRZ OUT CZ VSS sky130_fd_pr__res_high_po w=1.41 l=72 ; 16.9 kOhm
XCC CZ VSS sky130_fd_pr__cap_mim_m3_1 w=17.1 l=17.1 ; 0.6 pF, boost gain about 25 at 1 MHz
.ends boost_ota
