* TIA harness: the whole channel with its LO held, so that both mixers load the TIA
* No electrode is selected unless a deck says so (select = 0 to 7), so the
* multiplexer ties the boost OTA's input to EL and the TIA is read at its own EL
* pin with the eight WE pins parked.

.include ../../ip/leaquad.spice
.include ../fixtures/ibias.sp
.include ../fixtures/electrode.sp
.include ../fixtures/adc_load.sp
.include ../fixtures/select.sp
.include ../fixtures/pins.sp

.param select=-1

V_supply VDD 0 {vdd}
X_ibias VDD IBIAS ibias_source
X_dut VDD 0 IBIAS EL WE0 WE1 WE2 WE3 WE4 WE5 WE6 WE7 SW0 SW1 SW2 SW3 SW4 SW5 SW6 SW7 VCM LOIP LOIN LOQP LOQN VXP VXN VYP VYN leaquad_el
X_select SW0 SW1 SW2 SW3 SW4 SW5 SW6 SW7 electrode_select pin={select} high={vdd}
X_pins WE0 WE1 WE2 WE3 WE4 WE5 WE6 WE7 electrode_pins
X_adc VXP VXN VYP VYN adc_load
X_wiring EL el_wiring

* LO held in one state through the drivers' 50 Ohm
V_lo_high lo_high 0 {vdd}
R_loip lo_high LOIP 50
R_loin LOIN 0 50
R_loqp lo_high LOQP 50
R_loqn LOQN 0 50
