* Leaquad channel admittance of 10 kOhm + 22 pF at 1 MHz after calibration
.include common/channel.sp

.control
set num_threads=1
.include common/setup.ctl

alterparam excitation_v = 0
alterparam load = 1
.include common/offset_reading.ctl

alterparam excitation_v = 30m
set reading = calibration.txt
.include common/reading.ctl

alterparam load = 2
set reading = test_load.txt
.include common/reading.ctl

* CPU seconds of this run, for CI's budget
shell tclsh $ROOT/scripts/cpu_seconds.tcl
.endc
.end
