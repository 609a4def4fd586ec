* replica reference low-pass
* The capacitor returns to VDD, so that above the pole REF follows VDD as TIA_OUT does
* through R_L and the PMOS source, and supply ripple at f_LO reaches both mixer inputs alike.
.subckt ref_filter IN OUT VDD VSS
XR1 IN MID VDD sky130_fd_pr__res_high_po w=0.69 l=270 ; 2 x 125k with 10.9 pF: pole 57 kHz, under 80 kHz at res and cap low
XR2 MID OUT VDD sky130_fd_pr__res_high_po w=0.69 l=270
XC1 OUT VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; 6 x 1.8 pF, largest MIM unit, bottom plate on VDD
XC2 OUT VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC3 OUT VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC4 OUT VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC5 OUT VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC6 OUT VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* MIM bottom plates on VDD, 16.3 fF each to the substrate from the kit's metal3 rules
Cb_plates VDD VSS 97.8f ; six 30 x 30 um plates

* wire estimates
Cw_in IN VSS 5f ; wire estimate, 50 um from the replica
Cw_mid MID VSS 1f ; wire estimate, 10 um between segments
Cw_out OUT VSS 20f ; wire estimate, 200 um to both mixers
.ends ref_filter
