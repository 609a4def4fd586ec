* Leaquad compression through the mixers: 3 uA against 0.3 uA peak into 10 kOhm
.include common/channel.sp

.control
set num_threads=1
.include common/setup.ctl

alterparam excitation_v = 0
alterparam load = 1
set reading = offset.txt
.include common/reading.ctl

alterparam excitation_v = 3m
set reading = small.txt
.include common/reading.ctl

alterparam excitation_v = 30m
set reading = large.txt
.include common/reading.ctl
.endc
.end
