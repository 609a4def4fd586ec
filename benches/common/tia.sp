* TIA harness: the whole channel with its LO held, so that both mixers load the TIA

.include ../../ip/leaquad.spice
.include ../fixtures/ibias.sp
.include ../fixtures/electrode.sp
.include ../fixtures/adc_load.sp

V_supply VDD 0 {vdd}
X_ibias VDD IBIAS ibias_source
X_dut VDD 0 IBIAS EL VCM LOIP LOIN LOQP LOQN VXP VXN VYP VYN leaquad
X_adc VXP VXN VYP VYN adc_load
X_wiring EL el_wiring

* LO held in one state through the drivers' 50 Ohm
V_lo_high lo_high 0 {vdd}
R_loip lo_high LOIP 50
R_loin LOIN 0 50
R_loqp lo_high LOQP 50
R_loqn LOQN 0 50
