* VPARK start-up judgment: VPARK settled 4 mV above VCM before the window
V_vdd vdd 0 1.8
V_vcm vcm 0 0.45
V_vpark vpark 0 pwl(0 0 20u 0.42 30u 0.454 50u 0.454)

.control
set vpark_node = vpark
tran 0.1u 50u
.include ../../benches/common/vpark_start.ctl
.endc
.end
