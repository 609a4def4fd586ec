* Leaquad Randles cell before and after hybridization at 10 kHz
.include ../common/channel.sp

.control
set num_threads=1
.include ../common/setup.ctl

* 15 LO cycles to settle, then the 5 of the reading
let lo_period_us = 100
set tran_step = 200n
set tran_stop = 2m
set tran_max = 400n
.include readings.ctl
.endc
.end
