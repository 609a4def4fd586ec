* replica reference low-pass
.subckt ref_filter IN OUT VSS
XR1 IN MID VSS sky130_fd_pr__res_high_po w=0.69 l=270 ; 2 x 125k with 10.9 pF: pole 57 kHz, under 80 kHz at res and cap low
XR2 MID OUT VSS sky130_fd_pr__res_high_po w=0.69 l=270
XC1 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; 6 x 1.8 pF, largest MIM unit
XC2 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC3 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC4 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC5 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC6 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* wire estimates
Cw_in IN VSS 5f ; wire estimate, 50 um from the replica
Cw_mid MID VSS 1f ; wire estimate, 10 um between segments
Cw_out OUT VSS 20f ; wire estimate, 200 um to both mixers
.ends ref_filter
