* TIA harness at EL: the channel with no pin selected and its LO held, for the drawn core's own bench
* With no pin selected the multiplexer ties the boost OTA's input to EL, so the TIA
* is read at its own input with the eight WE pins parked. No reading of the chip
* takes this state, so only core_zin (signoff/tia_core.toml) uses it.

.include ../../ip/leaquad.spice
.include ../fixtures/ibias.sp
.include ../fixtures/electrode.sp
.include ../fixtures/adc_load.sp
.include ../fixtures/select.sp
.include ../fixtures/pins.sp

V_supply VDD 0 {vdd}
X_ibias VDD IBIAS ibias_source
X_dut VDD 0 IBIAS EL WE0 WE1 WE2 WE3 WE4 WE5 WE6 WE7 SW0 SW1 SW2 SW3 SW4 SW5 SW6 SW7 RANGE VCM LOIP LOIN LOQP LOQN VXP VXN VYP VYN leaquad_el
X_range RANGE range_select range=0 high={vdd}
X_select SW0 SW1 SW2 SW3 SW4 SW5 SW6 SW7 electrode_select pin=-1 high={vdd}
X_pins WE0 WE1 WE2 WE3 WE4 WE5 WE6 WE7 VDD 0 electrode_pins
X_adc VXP VXN VYP VYN adc_load
X_wiring EL el_wiring

* LO held in one state through the drivers' 50 Ohm
V_lo_high lo_high 0 {vdd}
R_loip lo_high LOIP 50
R_loin LOIN 0 50
R_loqp lo_high LOQP 50
R_loqn LOQN 0 50
