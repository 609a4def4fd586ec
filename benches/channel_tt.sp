* Leaquad main function at typical: Randles cell before and after hybridization
.include common/channel.sp

.control
set num_threads=1
.include common/setup.ctl
set tran_stop = 30u

alterparam excitation_v = 0
alterparam load = 1
.include common/offset_reading.ctl

alterparam excitation_v = 30m
set reading = calibration.txt
.include common/reading.ctl

alterparam load = 3
set reading = before.txt
.include common/reading.ctl

alterparam load = 4
set reading = after.txt
.include common/reading.ctl

* CPU seconds of this run, for CI's budget
shell tclsh $ROOT/scripts/cpu_seconds.tcl
.endc
.end
