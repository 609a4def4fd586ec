* Leaquad low range at 10 mV: two-resistor calibration on 1 kOhm and 3.3 kOhm, loads, compression and supply
.include common/channel_base.sp

.param excitation_v=0 pin=0 range=1
X_select SW0 SW1 SW2 SW3 SW4 SW5 SW6 SW7 electrode_select pin={pin} high={vdd}
X_range RANGE range_select range={range} high={vdd}

* calibration resistors and loads, one a pin
R_cal_1k DRIVE WE0 1k
R_cal_3k3 DRIVE WE1 3.3k
R_load_1k5 DRIVE WE2 1.5k
R_load_4k7 DRIVE WE3 4.7k
R_load_10k DRIVE WE4 10k
R_cell DRIVE cell_middle 1k
C_cell cell_middle WE5 220p

.control
set num_threads=1
.include common/setup.ctl

* The readings here are a tenth of the high range's, so the offset keeps the
* full reading length.
alterparam excitation_v = 0
alterparam pin = 0
set reading = offset.txt
.include common/reading.ctl

alterparam excitation_v = 10m
set reading = cal_1k.txt
.include common/reading.ctl

alterparam pin = 1
set reading = cal_3k3.txt
.include common/reading.ctl

alterparam pin = 2
set reading = load_1k5.txt
.include common/reading.ctl

alterparam pin = 3
set reading = load_4k7.txt
.include common/reading.ctl

alterparam pin = 4
set reading = load_10k.txt
.include common/reading.ctl

alterparam pin = 5
set reading = cell.txt
.include common/reading.ctl

* 1 uA into the 1 kOhm calibrator, against which its 10 uA reading is compressed
alterparam pin = 0
alterparam excitation_v = 1m
set reading = small_1k.txt
.include common/reading.ctl

* CPU seconds of this run, for CI's budget
shell tclsh $ROOT/scripts/cpu_seconds.tcl
.endc
.end
