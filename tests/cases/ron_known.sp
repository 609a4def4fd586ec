* Force-path R_on measurement: 57 Ohm from the pin to EL, 4 pF on the pin
V_el el 0 0
R_force we0 el 57
C_pin we0 0 4p
I_test 0 we0 dc 0 ac 1

.control
set we_node = we0
set el_node = el
ac lin 1 1k 1k
.include ../../benches/common/ron_measure.ctl
.endc
.end
