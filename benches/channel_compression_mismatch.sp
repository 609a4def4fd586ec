* Leaquad compression through the mixers on mismatch samples at typical
.include common/channel.sp

* The samples compress by about 0.06 dB, so the channel's usual 4 ns step limit
* holds the figure to a tenth of its margin here.
.control
set num_threads=1
.include common/setup.ctl
.include common/compression_readings.ctl

* CPU seconds of this run, for CI's budget
shell tclsh $ROOT/scripts/cpu_seconds.tcl
.endc
.end
