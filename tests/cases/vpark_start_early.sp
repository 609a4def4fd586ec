* VPARK start-up judgment: 50 mV below VCM until 39 us, settled through the window
V_vdd vdd 0 1.8
V_vcm vcm 0 0.45
V_vpark vpark 0 pwl(0 0 39u 0.40 39.5u 0.453 50u 0.453)

.control
set vpark_node = vpark
tran 0.1u 50u
.include ../../benches/common/vpark_start.ctl
.endc
.end
