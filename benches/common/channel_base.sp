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

* The LO buffers switch in a few hundred ps, near the middle of each LO edge.
* The LO fixture puts a breakpoint at the middle, so the channel decks keep ngspice's
* default truncation tolerance: without that breakpoint |Y| moved by 0.3 %
* with 20 ns edges. The breakpoint, the default tolerance and the 16 ns step
* limit of common/setup.ctl ran channel_admittance at tt_1v80_27C in 0.52 of
* the CPU time of trtol=1 and a 4 ns limit, within 0.02 % and 0.02 deg of a
* run at trtol=1 and a 2 ns limit.

V_supply VDD 0 {vdd}
X_ibias VDD IBIAS ibias_source
X_lo LOIP LOIN LOQP LOQN lo_pairs period={lo_period} high={vdd} edge={lo_edge}
X_dut VDD 0 IBIAS WE0 WE1 WE2 WE3 WE4 WE5 WE6 WE7 SW0 SW1 SW2 SW3 SW4 SW5 SW6 SW7 RANGE VCM LOIP LOIN LOQP LOQN VXP VXN VYP VYN leaquad
X_adc VXP VXN VYP VYN adc_load
X_pins WE0 WE1 WE2 WE3 WE4 WE5 WE6 WE7 VDD 0 electrode_pins

X_excitation DRIVE VCM excitation amplitude={excitation_v} frequency={1/lo_period}
