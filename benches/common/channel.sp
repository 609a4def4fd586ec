* Channel harness: leaquad between the reader's supply, bias, LO, excitation and ADC
* Each load sits behind a selector resistor, so that a reading picks one by
* the parameter "load" (1 calibration resistor, 2 test load, 3 and 4 the
* Randles cell before and after hybridization) and the rest are open.

.include ../../ip/leaquad.spice
.include ../fixtures/ibias.sp
.include ../fixtures/lo_pairs.sp
.include ../fixtures/excitation.sp
.include ../fixtures/electrode.sp
.include ../fixtures/cal_resistor.sp
.include ../fixtures/test_load.sp
.include ../fixtures/adc_load.sp

.param excitation_v=0 load=1 lo_period=1u lo_edge=5n

* The LO buffers switch in a few hundred ps, in the middle of a slow LO edge
* where the source has no breakpoint. With the default truncation tolerance
* ngspice stepped across those edges and |Y| moved by 0.3 % with 20 ns edges.
.options trtol=1

V_supply VDD 0 {vdd}
X_ibias VDD IBIAS ibias_source
X_lo LOIP LOIN LOQP LOQN lo_pairs period={lo_period} high={vdd} edge={lo_edge}
X_dut VDD 0 IBIAS EL VCM LOIP LOIN LOQP LOQN VXP VXN VYP VYN leaquad
X_adc VXP VXN VYP VYN adc_load
X_wiring EL el_wiring

X_excitation DRIVE VCM excitation amplitude={excitation_v} frequency={1/lo_period}
R_select_cal DRIVE to_cal {load == 1 ? 1m : 1e13}
X_cal to_cal EL cal_resistor
R_select_test DRIVE to_test {load == 2 ? 1m : 1e13}
X_test to_test EL test_load
R_select_before DRIVE to_before {load == 3 ? 1m : 1e13}
X_before to_before EL randles_before
R_select_after DRIVE to_after {load == 4 ? 1m : 1e13}
X_after to_after EL randles_after
