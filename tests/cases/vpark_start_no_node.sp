* VPARK start-up judgment: the named VPARK node is not in the circuit
V_vdd vdd 0 1.8
V_vcm vcm 0 0.45
V_vpark vpark 0 0.454

.control
set vpark_node = vpark_missing
tran 0.1u 50u
.include ../../benches/common/vpark_start.ctl
.endc
.end
