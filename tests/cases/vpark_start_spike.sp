* VPARK start-up judgment: settled 4 mV above VCM, with an 11 mV pulse mid-window
V_vdd vdd 0 1.8
V_vcm vcm 0 0.45
V_vpark vpark 0 pwl(0 0 30u 0.454 44.9u 0.454 45u 0.461 45.1u 0.454 50u 0.454)

.control
set vpark_node = vpark
tran 0.1u 50u
.include ../../benches/common/vpark_start.ctl
.endc
.end
