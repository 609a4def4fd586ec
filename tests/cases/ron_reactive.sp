* Force-path R_on measurement: 57 Ohm in series with 10 nF, which is not a switch
V_el el 0 0
R_force we0 mid 57
C_series mid el 10n
I_test 0 we0 dc 0 ac 1

.control
set we_node = we0
set el_node = el
ac lin 1 1k 1k
.include ../../benches/common/ron_measure.ctl
.endc
.end
