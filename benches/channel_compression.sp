* Leaquad compression through the mixers: 3 uA against 0.3 uA peak into 10 kOhm
.include common/channel.sp

.control
set num_threads=1
.include common/setup.ctl

* At ff the figure moved by 0.0027 dB from a 4 ns to a 2 ns step limit, and by
* 0.0007 dB from 1 ns to 0.5 ns with reltol 1e-4, against 0.0084 dB of margin, so
* this bench runs at 1 ns.
set tran_max = 1n
set tran_step = 0.5n
.include common/compression_readings.ctl

* CPU seconds of this run, for CI's budget
shell tclsh $ROOT/scripts/cpu_seconds.tcl
.endc
.end
