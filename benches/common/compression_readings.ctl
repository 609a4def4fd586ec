* Compression readings: offset, 3 mV and 30 mV on the 10 kOhm calibration resistor
* All three run for the same time, so that the LO's start-up transient cancels
* between them.
alterparam excitation_v = 0
alterparam load = 1
set reading = offset.txt
.include reading.ctl

alterparam excitation_v = 3m
set reading = small.txt
.include reading.ctl

alterparam excitation_v = 30m
set reading = large.txt
.include reading.ctl
