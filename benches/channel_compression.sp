* Leaquad compression through the mixers: 3 uA against 0.3 uA peak into 10 kOhm
.include common/channel.sp

.control
set num_threads=1
.include common/setup.ctl

* The margin at ff is under 0.01 dB, so this bench keeps a 4 ns step limit:
* there the figure moved by 0.0001 dB from 4 ns to 2 ns, and read 0.0006 dB
* below a run at trtol=1 and a 1 ns limit.
set tran_max = 4n
.include common/compression_readings.ctl

* CPU seconds of this run, for CI's budget
shell tclsh $ROOT/scripts/cpu_seconds.tcl
.endc
.end
