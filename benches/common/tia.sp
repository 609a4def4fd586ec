* TIA harness: the shipped channel with WE0 selected and its LO held, so that both mixers load the TIA
* The deck's input goes into WE0, which carries its wiring and pad as every pin
* does. The loop closes through WE0's sense switch, and EL (x_dut.el) is an inner
* node with nothing of the bench on it.

.include ../../ip/leaquad.spice
.include ../fixtures/ibias.sp
.include ../fixtures/electrode.sp
.include ../fixtures/adc_load.sp
.include ../fixtures/select.sp
.include ../fixtures/pins.sp

.param range=0

V_supply VDD 0 {vdd}
X_ibias VDD IBIAS ibias_source
X_dut VDD 0 IBIAS WE0 WE1 WE2 WE3 WE4 WE5 WE6 WE7 SW0 SW1 SW2 SW3 SW4 SW5 SW6 SW7 RANGE VCM LOIP LOIN LOQP LOQN VXP VXN VYP VYN leaquad
X_range RANGE range_select range={range} high={vdd}
X_select SW0 SW1 SW2 SW3 SW4 SW5 SW6 SW7 electrode_select pin=0 high={vdd}
X_pins WE0 WE1 WE2 WE3 WE4 WE5 WE6 WE7 VDD 0 electrode_pins
X_adc VXP VXN VYP VYN adc_load

* LO held in one state through the drivers' 50 Ohm
V_lo_high lo_high 0 {vdd}
R_loip lo_high LOIP 50
R_loin LOIN 0 50
R_loqp lo_high LOQP 50
R_loqn LOQN 0 50
