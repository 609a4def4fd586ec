* Offset, calibration and both Randles states at the period lo_period_us
let lo_period_s = lo_period_us * 1e-6
alterparam lo_period = $&lo_period_s
echo "lo_period_us = $&lo_period_us"

alterparam excitation_v = 0
alterparam load = 1
set reading = offset.txt
.include ../common/reading.ctl

alterparam excitation_v = 30m
set reading = calibration.txt
.include ../common/reading.ctl

alterparam load = 3
set reading = before.txt
.include ../common/reading.ctl

alterparam load = 4
set reading = after.txt
.include ../common/reading.ctl
