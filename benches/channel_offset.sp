* Leaquad output offset with the excitation off
.include common/channel.sp

.control
set num_threads=1
.include common/setup.ctl

alterparam excitation_v = 0
alterparam load = 1
.include common/offset_reading.ctl

* CPU seconds of this run, for CI's budget
shell tclsh $ROOT/scripts/cpu_seconds.tcl
.endc
.end
