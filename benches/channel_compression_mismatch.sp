* Leaquad compression through the mixers on mismatch samples at typical
.include common/channel.sp

* The samples compress by about 0.06 dB, so the channel's usual 16 ns step
* limit holds the figure to a tenth of its margin here: on the core's
* unmerged extraction, sample 2 moved by 0.0003 dB from 16 ns to 8 ns,
* against 0.004 dB.
.control
set num_threads=1
.include common/setup.ctl
.include common/compression_readings.ctl

* CPU seconds of this run, for CI's budget
shell tclsh $ROOT/scripts/cpu_seconds.tcl
.endc
.end
