# Leaquad impedance readout channel

Leaquad reads the admittance of the microelectrodes of a disposable DNA-assay
chip, one of eight at a time. The reader drives the chip's cells with a sine of
up to 30 mV on a copy of VCM, sends two quadrature LO pairs at the excitation
frequency, and picks an electrode over SPI. The multiplexer connects the chosen
WE pin to the TIA and parks the other seven at a buffered copy of VCM. The
channel holds the selected pin at a virtual ground, turns its current into a
voltage, and mixes it down to two differential DC outputs, V_X (in phase with
the excitation) and V_Y (in quadrature). After an offset reading and a 10 kΩ
calibration reading, the reader computes |Y| and its phase from V_X and V_Y.
The channel is built on SKY130 1.8 V devices and runs from 1.7 V to 1.9 V and
from 0 °C to 85 °C.

The input stage is a common-gate TIA whose input transconductance is
multiplied by a gain-boost OTA, so the input impedance stays near 120 Ω at
1 MHz (126 Ω at the selected WE pin at typical, `tia_ac`, extracted), where that of a
resistive-feedback TIA would rise. The boost OTA senses the WE pin itself
through a switch that carries no current, so the force switch's resistance is
divided by the loop gain. A replica TIA with the same drawn cells gives the
mixers their reference. Each source-degenerated Gilbert mixer is driven by its
own LO buffer and filtered by MIM capacitors. The control logic `leaquad_ctrl`
holds the SPI register and changes electrodes break-before-make.

```
 excitation  50R        cells on WE0..WE7 (each with 2 pF wiring and its pad)
 VCM + sine --/\/\--+--[ cell ]-- WE0 --+
                    +--[ cell ]-- WE1 --+-- emux: force to EL, sense to SENSE,
                    ...                 |   park the others at VPARK (VCM copy)
                    +--[ cell ]-- WE7 --+
                                          EL, SENSE
     +------------------ tia_core -------------+----------------------+
     |  boost_ota (SENSE) --> M2 gate   tia_cg (M2, M1, R_L, PMOS src) +--> TIA_OUT
     |  boost_ota --> replica tia_cg ------------------------------------+--> REF_RAW
     +--------------------------------------------------------------------+
         TIA_OUT ---------------------------+-----------------+
         REF_RAW -- ref_filter -- REF ------+                 |
                         LOI -- lo_buffer -- mixer I --> VXP/VXN
                         LOQ -- lo_buffer -- mixer Q --> VYP/VYN
 IBIAS --> bias (mirrors, VCM, filtered gate lines) --> every block
 CLK, RSTB, SCLK, CSB, SDI --> leaquad_ctrl --> SW0..SW7 --> emux (TIE = NOR of SW);  SDO <--
```

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD | supply | 1.7 V to 1.9 V |
| VSS | supply | ground |
| VDDD, VSSD | supply | control logic, 1.8 V and its ground |
| IBIAS | input | 10 µA sourced into the pin by the reader's PMOS mirror |
| WE0 to WE7 | input | working electrodes, each on the kit's one-diode analog pad (sky130_ef_io__analog_minesd_pad) on VDD and VSS; the selected one is held at VCM, the others are parked at VPARK through 1 MΩ |
| VCM | output | common-mode level for the reader's excitation buffer |
| LOIP, LOIN | input | LO I pair, 0 to VDD |
| LOQP, LOQN | input | LO Q pair, 0 to VDD, 90° ahead of LO I |
| VXP, VXN | output | V_X = V(VXP) − V(VXN) |
| VYP, VYN | output | V_Y = V(VYP) − V(VYN) |
| CLK | input | sequencer clock of the control logic, up to 32 MHz |
| RSTB | input | asynchronous reset, active low: every electrode parked; must be low while VDD ramps |
| SCLK, CSB, SDI | input | SPI slave, mode 0 |
| SDO | output | SPI readback, low while CSB is high |

The control logic drives the multiplexer's select lines SW0 to SW7 inside the
IP. The analog block `leaquad` takes them as ports, and the benches that run it
without the logic drive them from 1 kΩ, as the logic's output stage does. The
multiplexer makes its tie switch's gate itself, as NOR(SW0..SW7), so SENSE is
tied to EL whenever no electrode is selected, whatever the logic holds.

The WE pads have one ESD diode to each of the channel's rails, so there is no
separate pad-ring supply. Their ESD rating is not measured here. The diodes
add 32 to 37 fF to VDD and 39 to 51 fF to VSS at 0.45 V, and leak 3.3 pA at
ff_1v90_85C and 85 °C (`pad_cap` block bench, kit diode models at their drawn
size).

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply VDD | 1.7 | 1.8 | 1.9 | V |
| Temperature | 0 | 27 | 85 | °C |
| IBIAS, sourced into the pin | | 10 | | µA |
| Excitation amplitude, through 50 Ω | | | 30 | mV |
| LO frequency, equal to the excitation frequency | 0.01 | 1 | 1 | MHz |
| LO levels | 0 | | VDD | V |
| LO edge, full swing | 5 | | 20 | ns |
| Capacitance at each WE pin (cartridge wiring) | | 2 | | pF |
| Pad and ESD capacitance at each WE pin, diodes included | | | 2 | pF |
| ADC load on each output pin | | 2 | | pF |

LOI must be high while the excitation sine is positive, and LOQ while its
cosine is positive. V_X then follows cos(φ) and V_Y follows +sin(φ), where φ
is the phase of the electrode admittance. Swapping one LO pair changes the
sign of its output. The rows below are held at 1 MHz. Below 1 MHz the channel
was run at 10 kHz and 100 kHz at typical only (Sweep of the Randles cell).

VCM lies between 0.419 V and 0.470 V over the three corners at 0, 27 and
85 °C (operating point of `tia_ac`, extracted). It comes out of a 400 kΩ
filter with 10 pF to ground, so it may drive only the high-impedance input of
the reader's buffer, because a DC load of 25 nA moves it by 10 mV. The outputs
come from 24 kΩ loads to VDD and sit 0.22 V to 0.26 V below VDD (operating
point of the model bench's `mixer_ac` deck, schematic mixers, three corners).
They need no DC load and must see none. The LO edges in the benches are
linear ramps whose full swing takes the edge time.

Calibration and reading must use the same LO edges. The first inverter of the
LO buffer trips below mid-supply (0.71 V at tt_1v80_27C, 0.66 V at ss_1v70_0C
and 0.77 V at ff_1v90_85C), so the buffer's delay depends on the edge.
Calibration removes the delay only for the edges it was taken with.

| Corner | Delay, 5 ns edges | Delay, 20 ns edges | Phase at 1 MHz |
|---|---|---|---|
| tt_1v80_27C | 2.49 ns | 4.89 ns | 0.87° |
| ss_1v70_0C | 3.14 ns | 6.32 ns | 1.15° |
| ff_1v90_85C | 2.04 ns | 3.99 ns | 0.70° |

The delay runs from the LO pair's crossing to halfway between the rising and
the falling quad gate, with the buffer driving a mixer (`lo_buffer_trip` block
bench, schematic).

## Electrical characteristics

VDD = 1.8 V, 27 °C and IBIAS = 10 µA for typical figures. The worst figure is
over the three corners tt_1v80_27C, ss_1v70_0C (res and cap high) and
ff_1v90_85C (res and cap low), and over 0, 27 and 85 °C at each corner where
the row names temperatures. "Extracted" means that the benches simulate the
drawn TIA core (tia_core, with tia_cg and boost_ota inside, main and replica)
and the drawn bias block from their extracted layout, capacitance only, and
the other blocks as schematics with estimated wire loads. For such runs
signoff prints "met on the schematic", because not every block is drawn.
Extracted and model figures come from the `signoff run` of CI (`.ci/run` on a
fresh clone of a commit with the same circuits and benches as the one that
carries this datasheet), schematic figures from `signoff sim --schematic` and
`make blocks`, and sweep figures from `make sweep`. The figures are in the
high range (RANGE = 0) unless a row says otherwise.

| Parameter | Condition | Typ | Worst | Limit | Source |
|---|---|---|---|---|---|
| Transimpedance, TIA_OUT − REF | 1 MHz, into WE0 | 97.1 dBΩ | 95.7 dBΩ (ff, 0 °C) | ≥ 94 dBΩ | extracted, `tia_ac` |
| −3 dB bandwidth of the TIA | into WE0 | 18.9 MHz | 15.1 MHz (ss, 85 °C) | ≥ 5 MHz | extracted, `tia_ac` |
| Input impedance at the selected WE pin | 1 MHz, with its wiring and pad | 131 Ω | 193 Ω (ss, 85 °C) | ≤ 300 Ω | extracted, `tia_ac`, `we_ac` |
| Input impedance at EL of the drawn core alone | 1 MHz, no pin selected | 129 Ω | 188 Ω (ss, 85 °C) | ≤ 300 Ω | extracted, `core_zin` |
| Input current noise | 1 MHz, source on WE0, estimate from .noise | 2.68 pA/√Hz | 3.02 pA/√Hz (ff, 85 °C) | ≤ 4 pA/√Hz | extracted, `tia_noise` |
| TIA compression | 3 µA against 0.3 µA peak into WE0 | 0.049 dB | 0.089 dB (ff, 85 °C) | ≤ 1 dB | extracted, `tia_compression` |
| Channel compression through the mixers | 3 µA against 0.3 µA peak | 0.058 dB | 0.091 dB (ff); 0.062 dB over 4 mismatch samples | ≤ 0.1 dB | extracted, `channel_compression`, `channel_compression_mismatch` |
| Boost-loop phase margin | WE0 with the electrode, WE0 with the cartridge removed, the gap with no pin selected, replica | 64.5° | 59.1° (ff, 85 °C, cartridge removed) | ≥ 55° | extracted, `boost_loop` |
| Current into EL from seven parked cells | 10 kΩ each, 30 mV, 1 MHz | 26.3 pA | 46.8 pA (ff, 85 °C) | ≤ 100 pA | extracted, `we_ac` |
| Force-path R_on, WE0 to EL | at EL's operating point | 56.5 Ω | 89.3 Ω (ss, 85 °C) | ≤ 100 Ω | extracted, `emux_ron` |
| VPARK buffer phase margin | cells parked, or cartridge removed | 103.7° | 101.9° (ss, 0 °C) | ≥ 60° | extracted, `vpark_loop` |
| \|Y\| error after calibration | 10 kΩ + 22 pF on WE5, 10 kΩ on WE0, 1 MHz | 1.11 % | 1.26 % (ff) | ≤ 3 % | extracted, `channel_admittance` |
| Phase error after calibration | the same | 0.086° | 0.119° (ff) | ≤ 2° | extracted, `channel_admittance` |
| \|Y\| and phase error, 8 mismatch samples | the same | | 1.34 % (sample 3), 0.34° (sample 6) | ≤ 3 %, ≤ 2° | extracted, `channel_admittance` |
| \|Y\| and phase error, 20 ns LO edges | the same | 0.98 %, 0.044° | 1.18 % (ff), 0.148° (ff) | ≤ 3 %, ≤ 2° | extracted, `channel_slow_edges` |
| \|Y\| and phase error, Randles cell | both states, 1 MHz, typical only | 0.079 %, 0.022° | | ≤ 3 %, ≤ 2° | extracted, `channel_tt` |
| \|Y\| and phase error, two-resistor calibration | 33 kΩ, 330 kΩ, 1 MΩ at 30 mV, 1 MHz | 0.13 %, 0.015° | 0.19 % (ff), 0.13° (ss) | ≤ 0.5 %, ≤ 0.3° | extracted, `channel_resistors` |
| Settling after a channel change | SPI write, WE5 to the Randles cell on WE2, 1 MHz | 15 cycles | 19 cycles (ff) | ≤ 100 cycles | extracted, logic in Icarus, `channel_switch` |
| Conversion gain G | from calibration, 1 MHz | 26.1 kV/A | 22.2 to 30.0 kV/A | 18 to 36 kV/A | model, `model_gain` |
| Model against transistors, \|Y\| and G | 10 kΩ + 22 pF, 1 MHz | 0.095 %, 0.81 % | 0.16 %, 1.13 % (ff) | ≤ 2 %, ≤ 2 % | model and extracted, `model` |
| Output offset, mean ± 3σ | 20 mismatch samples, typical | | −1.76 to 1.97 mV (V_X), −1.74 to 2.13 mV (V_Y) | ±10 mV, stretch | extracted, `channel_offset` |
| VDD ripple referred to the input | at f_LO; at 3 f_LO weighted by 1/3; pad diodes on VDD and VSS | 0.74, 0.56 nA/mV | 0.78 nA/mV (ff, 0 °C), 0.60 nA/mV (ss, 0 °C) | ≤ 1 nA/mV | extracted, `supply_ripple` |
| Supply current | VDD pin | 174 µA | 177 µA (ff) | ≤ 300 µA | extracted, `channel_tt`, `channel_admittance` |
| Output time constant | MIM filter with the ADC load | 1.97 µs | 1.55 µs (ff) to 2.46 µs (ss) | | model parameter, `model` |

The input noise is an estimate. ngspice has no periodic noise analysis and its
devices make no noise in a transient run, so the figure is the TIA's .noise
with the LO held. The 2 pA/√Hz stretch row is not met on the drawn core. The
design notes (Input noise stretch) give four attempts at it, of which the
fourth meets it on the schematic (1.88 pA/√Hz at ff_1v90_85C and 85 °C) but
is not yet drawn or combined with the low range.

![TIA transimpedance and input impedance](plots/transimpedance.png)

![TIA input noise](plots/input_noise.png)

## Input range

The TIA compresses by 1 dB on the fundamental at 7.40 µA peak at tt_1v80_27C,
7.79 µA at ss_1v70_0C and 6.86 µA at ff_1v90_85C (`make range` with the
current into EL, before the benches moved to WE0, the
`tia_range` bench of `benches/sweep/sweep.toml` on the extracted TIA leaves,
LO held). The schematic leaves gave 7.30, 7.65 and 6.78 µA. Through WE0 on the
kit's pad the block bench `tia_range` reads 7.39 µA at tt_1v80_27C, and
`make range` was not run again. The input range is
therefore 6.8 µA peak, which is 2.3 times the 3 µA that a Randles cell draws
at 30 mV. At 30 mV the smallest load is about 4.4 kΩ. Whole-channel
compression was run at 3 µA only (`channel_compression`), so the mixers' share
above 3 µA is not measured.

## Gain ranges

RANGE (bit 3 of the register) picks the gain range of both TIA stages at
once. RANGE = 0 is the specification's range. RANGE = 1 puts 7.9 kΩ in
parallel with R_L, switches the PMOS source off and adds 15 µA of sink
current at EL, so the transimpedance falls by 20 dB and the input range grows
to over 50 µA peak. The low range is meant for loads from 1 kΩ to 10 kΩ read
at 10 mV, calibrated with two resistors on WE pins (1 kΩ and 3.3 kΩ, Two-resistor
calibration). The replica switches with the main stage, so REF follows
TIA_OUT in both ranges, and the outputs need no other change.

| Parameter | Condition | Typ | Worst | Limit | Source |
|---|---|---|---|---|---|
| Transimpedance, TIA_OUT − REF | 1 MHz, into WE0 | 77.4 dBΩ | 76.0 dBΩ (ff, 0 °C) to 78.8 dBΩ (ss, 85 °C) | 74 to 80 dBΩ | extracted, `tia_ac_low` |
| Input impedance at the selected WE pin | 1 MHz | 64.4 Ω | 94.3 Ω (ss, 85 °C) | ≤ 300 Ω | extracted, `tia_ac_low` |
| TIA compression | 10 µA against 1 µA peak into WE0 | −0.0002 dB | −0.0002 dB | ≤ 0.1 dB | extracted, `tia_range_low` |
| Input range, 1 dB compression | into WE0, LO held | 54.5 µA | 54.1 µA (ff) | ≥ 20 µA | extracted, `tia_range_low` |
| Channel compression through the mixers | 10 mV against 1 mV on 1 kΩ (10 µA against 1 µA) | 0.0048 dB | 0.0052 dB (ss) | ≤ 0.1 dB | extracted, `channel_low` |
| \|Y\| and phase error, 1 kΩ + 220 pF | 10 mV, 1 MHz, calibrated on 1 kΩ and 3.3 kΩ | 0.083 %, 0.038° | 0.086 % (ss), 0.046° (ss) | ≤ 3 %, ≤ 2° | extracted, `channel_low` |
| \|Y\| and phase error, 1.5, 4.7 and 10 kΩ | the same | 0.008 %, 0.040° | 0.011 %, 0.065° (ss) | ≤ 0.5 %, ≤ 0.3° | extracted, `channel_low` |
| Boost-loop phase margin, every state | WE0 with the electrode or the cartridge removed, gap, replica, at 1.7, 1.8 and 1.9 V | 67.4° | 63.0° (ss, 1.9 V, 0 °C, cartridge removed) | ≥ 55° | extracted, `boost_loop_low` |
| Settling after a range change | SPI write of RANGE = 1 on the Randles cell at 30 mV | 16 cycles | 20 cycles (ss) | ≤ 100 cycles | extracted, logic in Icarus, `channel_switch` (one run of each corner outside CI) |
| Supply current | VDD pin, the most of any reading | 204.8 µA | 206.8 µA (ff) | ≤ 300 µA | extracted, `channel_low` |
| Model against transistors, \|Y\| and G | 10 kΩ + 22 pF at 30 mV, typical | 0.083 %, 0.30 % | | | model and extracted, `model` |

The low range switches 0.2 pF in series with 50.4 kΩ from GATE to VSS in each
stage, to make up for the Miller capacitance that M2 loses when R_L falls.
The loops cross higher as VDD rises, so the low range's boost-loop row is
taken at 1.7, 1.8 and 1.9 V at each corner and temperature. The range change
settles within 20 LO cycles at every corner in one run of each corner outside
CI, and CI repeats it at the typical corner only, for its CPU budget. The low
range's input noise is not specified.

## Calibration and readout

Each reading averages V_X and V_Y over 5 whole LO cycles, as the reader's ADC
does, after the outputs have settled. A calibration has three readings at the
operating corner:

1. Offset: the excitation is off and the 10 kΩ calibration resistor is in place.
2. Calibration: 10 kΩ with the excitation on.
3. Load: the electrode with the excitation on.

With the offset subtracted from the other two, the calibration reading gives
the conversion gain G = |calibration − offset| · 10 kΩ / V_e and the channel's
own phase. The load's |Y| is |load − offset| / (G · V_e), and its phase is the
angle of (load − offset) less that of (calibration − offset).
`scripts/ymag.tcl` does this from a readings file.

As a worked example, these are the transistor channel's readings at
tt_1v80_27C for 10 kΩ + 22 pF on WE5 at 1 MHz, calibrated on WE0 (the
`channel_admittance` bench of CI, extracted TIA leaves), written as
`scripts/ymag.tcl` reads them:

```
excitation_v 30e-3
calibration_ohm 10e3
offset      7.70791002519e-08 3.1909047661e-07
calibration 0.0743193153852 -0.00509039201262
load        0.0517904547045 0.0322433241623
```

`tclsh scripts/ymag.tcl readings.txt` prints:

```
ymag_us = 81.8959
phase_deg = 35.8236
gain_v_per_a = 24831.1
```

The load's own admittance is 81.02 µS at 35.87°. Calibration assumes that the
10 kΩ resistor drew V_e / 10 kΩ, while it really drew V_e through the 50 Ω
source and the channel's input impedance at the pin as well. That is most of the 1.11 %
error, and it is the same for every load of the same size. The error against
resistive loads, with calibration at 10 kΩ, is plotted below (model at
tt_1v80_27C, noise left out).

![Admittance error against load](plots/admittance_error.png)

### Two-resistor calibration

A resistor calibration removes the channel's gain and phase, but not an
impedance in series with the load, such as the excitation source and the
input impedance at the pin. Calibration on two resistors removes that as
well. With the offset subtracted, 1/(V_X + jV_Y) = a·Z + b for a load Z, where
a and b are complex. The two resistors' readings give a and b, and any load
then reads Z = (1/V − b)/a. The series impedance is b/a. The resistors go on
two WE pins (10 kΩ and 100 kΩ), and the specification's one-resistor
calibration stays as it is. `scripts/ymag.tcl` takes the second resistor as
two more lines of its readings file:

```
excitation_v 30e-3
calibration_ohm 10e3
offset      8.527774942e-08 3.136243001e-07
calibration 0.07430804598 -0.004910255766
load        0.002290728728 -0.0001264082891
second_calibration_ohm 100e3
second_calibration     0.00755545695 -0.0004222520083
```

These are the transistor channel's readings of 330 kΩ on WE3, with 10 kΩ on
WE0 and 100 kΩ on WE1, at tt_1v80_27C (`signoff sim signoff/leaquad.toml
channel_resistors`, extracted TIA leaves, schematic multiplexer, run before the
pins carried the kit's pad diodes; CI's run of the present channel reads
−0.077 % and −0.009° for this load). The script
prints:

```
ymag_us = 3.08063
phase_deg = 0.614376
gain_v_per_a = 24823.3
two_ymag_us = 3.02793
two_phase_deg = -0.010985
series_real_ohm = 178.916
series_imag_ohm = 114.634
```

The load's admittance is 3.0303 µS at 0°. The one-resistor calibration reads
it 1.66 % high and 0.61° off, because 179 Ω + j115 Ω in series adds 1.8 % and
0.65° to the 10 kΩ resistor's impedance and almost nothing to 330 kΩ. The two-resistor
calibration reads −0.078 % and −0.011°.


## Power-up and settling

The `startup` bench starts every node at zero, ramps VDD in 10 µs with IBIAS
and every select line held low, as the logic holds them with RSTB low, and
checks over 40 to 50 µs that EL and the replica input stay within 5 mV of VCM,
that both boost outputs stay more than 0.15 V from the rails, and that VPARK
stays within 10 mV of VCM. RSTB must be low while VDD ramps, because the chip
has no power-on reset and the logic's flip-flops may come up holding any
state. With every select line low the multiplexer ties SENSE to EL, so the
loop starts closed at EL. It passes at every
corner (extracted TIA leaves). After a new load or excitation frequency the outputs
settle within 0.5 % in 11 LO cycles at 1 MHz for both Randles states
(`channel_tt`, extracted), against the 100 cycles allowed. At 10 kHz and
100 kHz the transistor channel settled in 2 and 3 cycles (`make sweep`).

## Sweep of the Randles cell

The real-number model sweeps both Randles states from 10 kHz to 1 MHz with
calibration at each frequency and the outputs averaged over 5 whole LO
cycles. Its parameters come from the block benches at tt_1v80_27C with the
extracted TIA leaves (`make sweep`). The points are the model, and the lines
are the ideal cell. This section and its plots come from the last `make sweep`
run, which was made on the single-electrode channel before the multiplexer
was added, and has not been run again since.

![Randles sweep](plots/randles_sweep.png)

| Frequency | Phase shift, model | Phase shift, ideal cell | Noise of one reading | Dynamic range |
|---|---|---|---|---|
| 10 kHz | 14.79° | 14.70° | 0.44 nA | 84.4 dB |
| 20 kHz | 19.37° | 19.35° | 0.63 nA | 81.2 dB |
| 50 kHz | 14.74° | 14.82° | 0.85 nA | 78.7 dB |
| 100 kHz | 8.54° | 8.61° | 0.83 nA | 78.9 dB |
| 200 kHz | 4.45° | 4.49° | 0.79 nA | 79.3 dB |
| 500 kHz | 1.80° | 1.82° | 0.84 nA | 78.8 dB |
| 1 MHz | 0.90° | 0.91° | 0.85 nA | 78.7 dB |

The phase shift is the phase after hybridization less the phase before. The
noise of one reading is the standard deviation of V_X over 20 seeded readings
with the excitation off, referred to the input as the current amplitude that
reads the same. The dynamic range is the input range (7.30 µA peak at
tt_1v80_27C, `tia_range` on the schematic leaves, from the `make sweep` run
that made this table) over that noise.

The model's noise is white at the TIA's .noise density at the LO frequency,
and nothing after the TIA adds to it. Three sources are left out. The largest
is the mixer's input stage, whose two split tail sources (XMT1, XMT2) drive
the input pair through the 64 kΩ degeneration resistor, so that their noise
reaches the outputs as a differential current. The mixer loads add about
1.1 pA/√Hz referred to the input at G = 25.6 kV/A, and the odd LO harmonics
fold the TIA's noise from 3 f_LO, 5 f_LO and above into the reading, about
11 % more (both hand figures). The table's noise of one reading is therefore
optimistic and its dynamic range too high, and the project has not simulated
by how much. The specification's noise row is the TIA's own and is not
affected.

Two points were checked on the transistor channel at tt_1v80_27C
(`benches/sweep/sweep.toml`, extracted TIA leaves, `make sweep`):

| Point | \|Y\|, transistors | \|Y\|, model − transistors | Phase, transistors | Phase, model − transistors |
|---|---|---|---|---|
| 10 kHz, before | 53.72 µS | −0.26 % | 57.66° | −0.047° |
| 10 kHz, after | 30.34 µS | −0.34 % | 72.44° | −0.033° |
| 100 kHz, before | 98.83 µS | −0.030 % | 8.95° | +0.014° |
| 100 kHz, after | 95.44 µS | −0.035 % | 17.49° | +0.013° |

## Real-number model

`model/` holds a SystemVerilog model of the channel that runs in Icarus
Verilog. The electrode current is the steady-state current of the excitation
through 50 Ω, the load and the channel's input impedance R + jωL, less what
the 2 pF of wiring at EL takes. The TIA multiplies it by its transimpedance
with one pole and adds its input noise from a seeded generator. Each mixer
multiplies TIA_OUT − REF by its LO pair as a square wave, adds its offset and
passes the MIM low-pass. The `model` bench measures every parameter on the
blocks at the corner and compares the model's calibrated |Y| of 10 kΩ + 22 pF
with the transistor channel's:

| Corner | Model \|Y\| | Transistors \|Y\| | Difference | Model G | Transistors G |
|---|---|---|---|---|---|
| tt_1v80_27C | 81.81 µS | 81.90 µS | 0.11 % | 24.98 kV/A | 24.83 kV/A |
| ss_1v70_0C | 81.82 µS | 81.86 µS | 0.05 % | 28.52 kV/A | 28.40 kV/A |
| ff_1v90_85C | 81.88 µS | 82.02 µS | 0.17 % | 21.27 kV/A | 21.08 kV/A |

The model leaves out compression, the mixers' delay (calibration removes it),
the LO edges and the kickback of the mixers onto TIA_OUT. `doc/model.md`
describes the model, its parameter file and its bench.

## Electrode multiplexer

Each WE pin has a force path to the TIA's input EL, a sense path to the boost
OTA's inverting input, and a 1 MΩ park path to VPARK, a copy of VCM from a
unity-gain buffer of 5 µA with 20 pF at VPARK and its input pair's well on
VDD. Both series paths are T-switches whose middle is
shunted to a filtered VPARK while the pin is parked, so a parked cell that
swings with the excitation reaches EL only through two off switches and a held
node. The switch gates run from VDD behind 500 kΩ and 5 pF, which keeps supply
ripple off EL through the gate-channel capacitance. While no electrode is
selected (reset, power-up, and the gap of a channel change) the tie switch,
driven by NOR(SW0..SW7), closes the sense input onto EL, so the boost loop
never opens. The gate drivers' n-wells sit on VDD.

| Figure | tt_1v80_27C | ss_1v70_0C | ff_1v90_85C | ss_1v70_85C |
|---|---|---|---|---|
| Force path R_on | 56.6 Ω | 75.6 Ω | 58.7 Ω | 89.3 Ω |
| Sense path R_on | 591 Ω | 795 Ω | 565 Ω | 928 Ω |
| Capacitance at EL and SENSE, none selected | 0.28 pF | 0.29 pF | 0.26 pF | 0.30 pF |
| DC leakage into EL, SENSE | 7.3, 5.0 pA | 7.5, 5.2 pA | 79, 25 pA | 80, 26 pA |
| VPARK − VCM | 2.7 mV | 2.7 mV | 4.6 mV | 2.2 mV |
| VPARK buffer phase margin | 129° | 125° | 133° | 127° |

The table above was run with the first VPARK buffer (1.7 µA, 10 pF). With the
present buffer VPARK − VCM is 1.4 to 1.8 mV on nominal devices, with a 3σ of
5.7 mV over 20 mismatch samples at typical (`emux_park` with `--samples 20`,
schematic), and its loop margin is at least 101.9° (`vpark_loop`, CI).

These are block-bench figures of the schematic (`emux_ron`, `emux_cap`,
`emux_leak`, `emux_park` and `vpark_loop` in `benches/blocks/blocks.toml`,
`--schematic`); ss_1v70_85C is the slow corner's crossing with 85 °C, where
R_on is highest. A parked electrode whose double layer blocks DC rests at
VPARK and is charged to VCM through R_B when it is selected (about 10 µs for
1 nF and 10 kΩ). The channel-change bench starts the double layer 10 mV off
its parked level, beyond VPARK's 3σ offset, and the outputs still settle
within 21 LO cycles.

## Control logic

`leaquad_ctrl` (`logic/`, SystemVerilog on sky130hd standard cells) takes
the reader's SPI and drives the multiplexer of eight electrodes WE0 to WE7 at
1.8 V. Its supplies are VDDD and VSSD. SW comes straight from flip-flops; SDO comes from the register through a bit selector and the CSB
gate.

| Pin | Direction | Function |
|---|---|---|
| CLK | input | sequencer clock, up to 32 MHz |
| RSTB | input | asynchronous reset, active low |
| SCLK, CSB, SDI | input | SPI slave, mode 0, up to 10 MHz |
| SDO | output | SPI readback; low while CSB is high |
| SW[7:0] | output | SW[i] = 1 closes electrode i's force and sense switches and opens its shunt and park switches |
| RANGE | output | 1 switches both TIA stages to the low gain range |
| VDDD, VSSD | supply | 1.8 V logic supply and its ground |

**SPI.** Mode 0: SDI is sampled as SCLK rises and SDO changes after SCLK
falls, 16 bits a frame, MSB first. A frame is CSB low, exactly 16 SCLK
rising edges and CSB high; as CSB rises, the 16 bits are written to the
register. A frame of any other length, shorter, longer or with no edge,
changes nothing. SDO sends the register as it was when CSB fell, the MSB from
CSB falling on, so every frame reads back the register that it replaces.
Frames must end at least three CLK cycles apart (CSB rising to CSB rising),
which any frame at 10 MHz does at CLK = 32 MHz (a frame lasts 51 cycles);
at 10 MHz back to back, CLK must be above 1.8 MHz.

| Bits | Name | Reset | Function |
|---|---|---|---|
| 15:4 | reserved | 0 | stored and read back, no function yet; PD, LO_SRC, EXC_EN, AMP and an LO divider will be placed here |
| 3 | RANGE | 0 | gain range: 0 the high range (the specification's), 1 the low range, 20 dB less (Gain ranges) |
| 2:0 | SEL | 0 | electrode to connect, WE0 to WE7 |

**Reset.** RSTB low clears the register and opens every switch (SW = 0) at
once, without CLK. After reset no electrode is connected until
the first valid frame. The SPI must be idle while RSTB rises.

**Channel change.** The write crosses to the CLK domain through a toggle and
two flip-flops, and the sequencer takes SEL at the third CLK rising edge
after CSB rises. A SEL other than the connected electrode's (or the first
after reset) breaks before it makes:

| Event | CLK rising edge after CSB rises | At 32 MHz, after CSB rises |
|---|---|---|
| Break: every SW low | 3rd | 63 to 94 ns |
| Make: SW[SEL] high | 7th (4 cycles with every SW low) | 188 to 219 ns |

RANGE is taken at the same CLK edge as SEL, with no gap, because the boost
loop stays closed in both ranges. A frame with the connected SEL changes no
select line, and only RANGE if its bit 3 differs. A frame whose write arrives
during a gap restarts the gap with its SEL, so only the last electrode
closes. In ngspice with the logic in d_cosim (`make logic-cosim`, 1 ns
output edges), SW5 rose 221.25 ns after CSB rose.

The `channel_switch` bench runs the whole change on the transistor channel,
with the logic and the reader's frames in Icarus through d_cosim, CLK at
16 MHz and SPI at 4 MHz. The channel reads 10 kΩ + 22 pF on WE5, and a frame
that ends at 20.0 µs selects WE2, which carries the Randles cell before
hybridization. Its double layer is started 10 mV further from VCM than the
level at which it rests while parked. SW5 opened at 20.158 µs and SW2 closed
250 ns later, four CLK cycles, at every corner. Counted from the LO cycle in
which SW5 opened, against a steady reading of the cell from its own operating
point, V_X and V_Y settled to 0.5 % within 16 LO cycles at 1 MHz at
tt_1v80_27C, 15 at ss_1v70_0C and 21 at ff_1v90_85C (CI, extracted TIA
leaves). The last part to settle is the double layer recharging through R_B.
The reader can therefore take its next reading 25 LO cycles after a write.

| Figure | Value | Limit | Source |
|---|---|---|---|
| Bench failures, RTL and netlist | 0 and 0, of 1539 checks each | 0 | `logic_bench` |
| Setup slack, ss_n40C_1v60, 5 % derate, CLK group at 32 MHz | 22.83 ns | ≥ 0 | `logic_flow` |
| Setup slack, the same, SCLK group at 10 MHz (SDO against the master's SCLK edge) | 9.014 ns | ≥ 0 | `logic_flow` |
| Setup slack, the same, CSB group | 71.45 ns | ≥ 0 | `logic_flow` |
| Hold slack, ff_n40C_1v95, 5 % derate, CLK, SCLK and CSB groups | 0.1106, 0.2001 and 0.191 ns | ≥ 0 | `logic_flow` |
| Unconstrained endpoints, slow and fast corners | 0 and 0 | 0 | `logic_flow` |
| Detailed-routing violations | 0 | 0 | `logic_flow`, ORFS 5_route_drc.rpt |
| DRC violations, the platform's KLayout deck | 0 | 0 | `logic_flow`, ORFS make drc |
| Cells | 239, of which 66 flip-flops, and 102 tap cells | | `logic_flow` |
| Die | 98.6 µm × 98.6 µm | | `logic_flow` |
| Power at CLK = 16 MHz, estimate | 27 µW with the SPI idle, 75 µW with SCLK at 10 MHz without end | | `logic_flow`, OpenSTA at tt_025C_1v80 |

The figures come from the `logic_bench` and `logic_flow` benches of CI's
`signoff run` (`make logic-sim` and `make logic-flow` run the same scripts).
The flow fails on any OpenSTA error and on an unconstrained endpoint. The slow and fast
Liberty lie beyond the channel's corners (1.6 V at −40 °C, 1.95 V at −40 °C).
The setup figure includes the end-of-frame registers, which CSB clocks: the
sign-off timing models CSB as a clock in step with SCLK, rising 25 ns after
SCLK falls and falling 25 ns before it rises.

## Layout

The TIA core is drawn as one cell, tia_core (31800 µm², 260.8 µm wide), which
places the drawn leaves tia_cg and boost_ota twice each, the main stage and
its replica as mirror images. The bias block is drawn as a cell of its own
(27394 µm², most of it the 25 pF of MIM filter and VCM capacitors). The areas
are signoff's `CELL.area_um2` in the `signoff run` of `signoff/tia_core.toml`
in CI, where both cells pass DRC and LVS. The reference filter, LO buffers,
mixers and the multiplexer are not drawn yet, so the channel has no total
area. The layout guide gives the placement and the extracted wiring.

![tia_core](tia_core_layout.png)

![bias](bias_layout.png)
