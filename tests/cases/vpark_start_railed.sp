* VPARK start-up judgment: VPARK on VCM, but both 0.1 V above the lower rail
V_vdd vdd 0 1.8
V_vcm vcm 0 0.1
V_vpark vpark 0 pwl(0 0 30u 0.1 50u 0.1)

.control
set vpark_node = vpark
tran 0.1u 50u
.include ../../benches/common/vpark_start.ctl
.endc
.end
