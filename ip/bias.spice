* bias for the TIA core and the mixers

.subckt bias IBIAS VCM NB_SINK PB_SRC PB_TAIL IMIX_I IMIX_Q VDD VSS PB

* input diode
XMN0 IBIAS IBIAS S0 VSS sky130_fd_pr__nfet_01v8 w=18 l=8 nf=2 ad=2.61 as=5.22 pd=18.58 ps=37.16 ; half an M1 sink
XRS0A S0 S0B VSS sky130_fd_pr__res_high_po w=1.41 l=32 ; two M1 degeneration units in series
XRS0B S0B VSS VSS sky130_fd_pr__res_high_po w=1.41 l=32

* PMOS master
XMN1 PB IBIAS S1 VSS sky130_fd_pr__nfet_01v8 w=18 l=8 nf=2 ad=2.61 as=5.22 pd=18.58 ps=37.16 ; 10 uA, copy of the input diode
XRS1A S1 S1B VSS sky130_fd_pr__res_high_po w=1.41 l=32
XRS1B S1B VSS VSS sky130_fd_pr__res_high_po w=1.41 l=32
XMP0 PB PB VDD VDD sky130_fd_pr__pfet_01v8 w=60 l=4 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32 ; 10 uA at 0.12 V vdsat, for TIA_OUT headroom at ff

* filtered gate lines
* NB_SINK and PB_SRC set the signal-path currents, so they get 1 MOhm and 5 pF (32 kHz).
* The tail line only carries common-mode noise and gets 300 kOhm. The filters sit beside
* the TIA core, and the PMOS lines' resistors lie over an n-well on VDD, so that PB_SRC
* follows VDD at f_LO and the PMOS source adds no supply ripple to TIA_OUT. Each MIM's
* metal3 bottom plate (its second terminal) is on VDD or VSS, never on a gate line,
* because the plate's capacitance to the substrate would pull the line off VDD.
* The MIMs are drawn as columns of units no larger than the kit's 30 um, and the
* extraction carries the plates' capacitance to the substrate (about 40 fF for each
* 5 pF column on VDD).
XRF_N IBIAS NB_SINK VSS sky130_fd_pr__res_high_po w=0.35 l=1026 ; 1 MOhm
XCF_N NB_SINK VSS sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8 m=3 ; 5 pF
XRF_S PB PB_SRC VDD sky130_fd_pr__res_high_po w=0.35 l=1026 ; 1 MOhm
XCF_S PB_SRC VDD sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8 m=3 ; 5 pF
XRF_T PB PB_TAIL VDD sky130_fd_pr__res_high_po w=0.35 l=307 ; 300 kOhm
XCF_T PB_TAIL VDD sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8 m=3 ; 5 pF

* mixer reference currents
XMPI IMIX_I PB VDD VDD sky130_fd_pr__pfet_01v8 w=60 l=4 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32 ; 10 uA
XMPQ IMIX_Q PB VDD VDD sky130_fd_pr__pfet_01v8 w=60 l=4 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32 ; 10 uA

* VCM
* VCM is 0.53 of a degenerated M1-type diode voltage, so the divider ratio does not move
* with the resistor corner. VCM falls with temperature while M1's vdsat rises, so M1 has
* the least room at 85 C (about 75 mV at ff) and the OTA tail at 0 C (about 0.1 V at ss, 1.7 V).
* A higher VCM would take from the one what it gives the other.
XMPV VGS_REF PB VDD VDD sky130_fd_pr__pfet_01v8 w=60 l=4 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32 ; 10 uA
XMNV VGS_REF VGS_REF SV VSS sky130_fd_pr__nfet_01v8 w=18 l=8 nf=2 ad=2.61 as=5.22 pd=18.58 ps=37.16 ; copy of the input diode
XRSVA SV SVB VSS sky130_fd_pr__res_high_po w=1.41 l=32
XRSVB SVB VSS VSS sky130_fd_pr__res_high_po w=1.41 l=32
XRV_TOP VGS_REF VCM_RAW VSS sky130_fd_pr__res_high_po w=0.35 l=192.6 ; 188 kOhm
XRV_BOT VCM_RAW VSS VSS sky130_fd_pr__res_high_po w=0.35 l=217.3 ; 212 kOhm, 2.2 uA through the divider
XRF_V VCM_RAW VCM VSS sky130_fd_pr__res_high_po w=0.35 l=410 ; 400 kOhm
XCV VCM VSS sky130_fd_pr__cap_mim_m3_1 w=28.5 l=28.5 m=6 ; 10 pF, keeps VCM noise off EL at 1 MHz

.ends bias
