* Leaquad resistive loads from 33 kOhm to 1 MOhm with the two-resistor calibration
.include common/channel_base.sp

* The 1 MOhm reading is under 1 mV at the outputs, which sit near 1.6 V. With
* the LO's breakpoints at mid-edge and the default reltol of 1e-3, the worst
* phase error (ss_1v70_0C) moved by 0.002 deg from a 16 ns to an 8 ns step
* limit, against a tenth of its margin of 0.017 deg, and read within 0.004 deg
* of a run at reltol 3e-4, trtol=1 and a 4 ns limit.

.param excitation_v=0 pin=0 range=0
X_select SW0 SW1 SW2 SW3 SW4 SW5 SW6 SW7 electrode_select pin={pin} high={vdd}
X_range RANGE range_select range={range} high={vdd}

* calibration resistors and loads, one a pin
R_cal_10k DRIVE WE0 10k
R_cal_100k DRIVE WE1 100k
R_load_33k DRIVE WE2 33k
R_load_330k DRIVE WE3 330k
R_load_1meg DRIVE WE4 1meg

.control
set num_threads=1
.include common/setup.ctl

alterparam excitation_v = 0
alterparam pin = 0
set reading = offset.txt
.include common/reading.ctl

alterparam excitation_v = 30m
set reading = cal_10k.txt
.include common/reading.ctl

alterparam pin = 1
set reading = cal_100k.txt
.include common/reading.ctl

alterparam pin = 2
set reading = load_33k.txt
.include common/reading.ctl

alterparam pin = 3
set reading = load_330k.txt
.include common/reading.ctl

alterparam pin = 4
set reading = load_1meg.txt
.include common/reading.ctl

* CPU seconds of this run, for CI's budget
shell tclsh $ROOT/scripts/cpu_seconds.tcl
.endc
.end
