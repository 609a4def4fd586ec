* Channel harness with the specification's loads
* The parameter "load" picks a reading: 1 the calibration resistor on WE0, 2 the
* test load on WE5, 3 and 4 the Randles cell before and after hybridization on
* WE2 and WE3.
.include channel_base.sp
.include ../fixtures/cal_resistor.sp
.include ../fixtures/test_load.sp

* KLU gave channel_admittance at tt_1v80_27C and channel_compression at
* ff_1v90_85C within a tenth of their margins of Sparse, at about 0.8 of the
* CPU time. channel_resistors and channel_low keep Sparse: KLU once fell back
* to a transient operating point in channel_resistors at ss, and gained
* nothing measurable in channel_low. channel_switch.sp sets KLU itself.
.options klu

.param excitation_v=0 load=1 range=0
.param pin={load == 1 ? 0 : load == 2 ? 5 : load == 3 ? 2 : 3}

X_select SW0 SW1 SW2 SW3 SW4 SW5 SW6 SW7 electrode_select pin={pin} high={vdd}
X_range RANGE range_select range={range} high={vdd}
X_cal DRIVE WE0 cal_resistor
X_test DRIVE WE5 test_load
X_before DRIVE WE2 randles_before
X_after DRIVE WE3 randles_after
