* Leaquad Randles cell before and after hybridization at 100 kHz
.include ../common/channel.sp

.control
set num_threads=1
.include ../common/setup.ctl

* 15 LO cycles to settle, then the 5 of the reading
let lo_period_us = 10
set tran_step = 20n
set tran_stop = 200u
set tran_max = 40n
.include readings.ctl
.endc
.end
