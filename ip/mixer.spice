* Gilbert-cell mixer with split degenerated tails and an RC low-pass on the outputs
.subckt mixer INP INN LOP LON OUTP OUTN VDD VSS IREF

* tail bias
XMB IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 ; same unit as the tails, 1:1
XMT1 SP IREF VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 ; W/L 4 keeps vdsat near 0.14 V for ss headroom
XMT2 SN IREF VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 ; matches XMT1

* input pair
XM1 DP INP SP VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 ; lvt leaves the tails 0.1 V of margin at ss with INP at 0.82 V
XM2 DN INN SN VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 ; matches XM1
XRS SP SN VSS sky130_fd_pr__res_high_po w=0.69 l=138 ; 64k against 2/gm near 10k, so 0.25 V compresses 0.03 dB or less

* switching quad
* LOP steers the INP side into OUTN, which makes OUTP - OUTN positive for INP > INN while LOP is high.
* LOP and LON must come from lo_buffer. Its gates overlap high, so one of them is always within about 30 mV
* of VDD and DP and DN dip by about 20 mV at a transfer. Gates that cross at VDD/2 drop DP and DN onto
* SP and SN and put the input pair in triode, at the input's peak in the Q mixer.
XM3 OUTN LOP DP VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 ; wide lvt, low V_GS keeps XM1 saturated at ff, 1.9 V
XM4 OUTP LON DP VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 ; matches XM3
XM5 OUTP LOP DN VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 ; matches XM3
XM6 OUTN LON DN VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 ; matches XM3

* loads
XRL1 VDD OUTP VSS sky130_fd_pr__res_high_po w=1.41 l=103 ; 24k, 0.24 V at 10 uA; 145 um2 for 0.3% matching
XRL2 VDD OUTN VSS sky130_fd_pr__res_high_po w=1.41 l=103 ; matches XRL1

* output low-pass, 22 x 1.8 pF across the outputs
* Plate orientation alternates so that each output carries half of the bottom-plate parasitic.
XC1 OUTP OUTN sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; 30 um is the largest MIM unit; 40 pF sets tau near 2 us with the ADC load
XC2 OUTN OUTP sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC3 OUTP OUTN sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC4 OUTN OUTP sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC5 OUTP OUTN sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC6 OUTN OUTP sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC7 OUTP OUTN sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC8 OUTN OUTP sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC9 OUTP OUTN sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC10 OUTN OUTP sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC11 OUTP OUTN sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC12 OUTN OUTP sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC13 OUTP OUTN sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC14 OUTN OUTP sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC15 OUTP OUTN sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC16 OUTN OUTP sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC17 OUTP OUTN sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC18 OUTN OUTP sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC19 OUTP OUTN sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC20 OUTN OUTP sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC21 OUTP OUTN sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC22 OUTN OUTP sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* MIM bottom plates to the substrate, 16.3 fF a plate from the kit's metal3 rules
Cb_outp OUTP VSS 179f ; eleven 30 x 30 um plates
Cb_outn OUTN VSS 179f ; eleven 30 x 30 um plates

* wire estimates
Cw_inp INP VSS 3f ; wire estimate, 30 um
Cw_inn INN VSS 3f ; wire estimate, 30 um
Cw_sp SP VSS 1.5f ; wire estimate, 15 um
Cw_sn SN VSS 1.5f ; wire estimate, 15 um
Cw_dp DP VSS 1.5f ; wire estimate, 15 um
Cw_dn DN VSS 1.5f ; wire estimate, 15 um
Cw_lop LOP VSS 4f ; wire estimate, 40 um
Cw_lon LON VSS 4f ; wire estimate, 40 um
Cw_outp OUTP VSS 15f ; wire estimate, 150 um along the cap array
Cw_outn OUTN VSS 15f ; wire estimate, 150 um along the cap array
Cw_iref IREF VSS 5f ; wire estimate, 50 um
.ends mixer
