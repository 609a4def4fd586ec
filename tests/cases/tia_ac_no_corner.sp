* tia_ac measurement with the pole beyond the sweep, where the bandwidth cannot be found
.subckt ideal_tia EL
X_channel EL ideal_stage
.ends ideal_tia

* the channel's nets sit one level down, as in leaquad
.subckt ideal_stage EL
R_in EL 0 100
E_gain raw 0 EL 0 700
R_pole raw tia_out 1k
C_pole tia_out 0 {1/(2*3.14159265358979*1k*500meg)}
R_ref ref 0 1k
.ends ideal_stage

X_dut EL ideal_tia
I_test 0 EL dc 0 ac 1

.control
set input_node = el
ac dec 40 10k 100meg
.include ../../benches/common/tia_ac_measure.ctl
.endc
.end
