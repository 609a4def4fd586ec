* VPARK start-up judgment: VPARK 12 mV above VCM through the window
V_vdd vdd 0 1.8
V_vcm vcm 0 0.45
V_vpark vpark 0 pwl(0 0 30u 0.462 50u 0.462)

.control
set vpark_node = vpark
tran 0.1u 50u
.include ../../benches/common/vpark_start.ctl
.endc
.end
