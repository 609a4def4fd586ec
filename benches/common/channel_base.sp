* Channel harness: leaquad between the reader's supply, bias, LO, excitation and ADC
* The loads go on WE pins between DRIVE and the pin, and stay on the excitation while
* parked, as the cells of an assay chip do. The deck drives the select lines.

.include ../../ip/leaquad.spice
.include ../fixtures/ibias.sp
.include ../fixtures/lo_pairs.sp
.include ../fixtures/excitation.sp
.include ../fixtures/electrode.sp
.include ../fixtures/adc_load.sp
.include ../fixtures/select.sp
.include ../fixtures/pins.sp

.param lo_period=1u lo_edge=5n

* The LO buffers switch in a few hundred ps, in the middle of a slow LO edge
* where the source has no breakpoint. With the default truncation tolerance
* ngspice stepped across those edges and |Y| moved by 0.3 % with 20 ns edges.
.options trtol=1

V_supply VDD 0 {vdd}
X_ibias VDD IBIAS ibias_source
X_lo LOIP LOIN LOQP LOQN lo_pairs period={lo_period} high={vdd} edge={lo_edge}
X_dut VDD 0 IBIAS WE0 WE1 WE2 WE3 WE4 WE5 WE6 WE7 SW0 SW1 SW2 SW3 SW4 SW5 SW6 SW7 RANGE VCM LOIP LOIN LOQP LOQN VXP VXN VYP VYN leaquad
X_adc VXP VXN VYP VYN adc_load
X_pins WE0 WE1 WE2 WE3 WE4 WE5 WE6 WE7 VDD 0 electrode_pins

X_excitation DRIVE VCM excitation amplitude={excitation_v} frequency={1/lo_period}
