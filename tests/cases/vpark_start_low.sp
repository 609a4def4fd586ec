* VPARK start-up judgment: VPARK still 12 mV below VCM where the window opens
V_vdd vdd 0 1.8
V_vcm vcm 0 0.45
V_vpark vpark 0 pwl(0 0 40u 0.438 50u 0.448)

.control
set vpark_node = vpark
tran 0.1u 50u
.include ../../benches/common/vpark_start.ctl
.endc
.end
