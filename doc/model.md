# Real-number model

The model in `model/` is the channel written as its equations in
SystemVerilog, with real-valued signals and one sample per clock. It runs in
Icarus Verilog (`iverilog -g2012`) in well under a second a reading, so it
carries the records that are too long for transistors: sweeps over
frequency, many noise seeds, and loads that the benches never see. Every
parameter is measured on the blocks at the corner by the `model` bench, and
the same bench compares the model with the transistor channel.

## Equations

The bench's electrode fixture (`model/electrode.sv`) works in sinusoidal
steady state. For an excitation V_e sin(ωt) behind 50 Ω and a load Z (R_series
in series with C_parallel ∥ R_parallel), the current into EL is

    I = V_e / (50 Ω + Z + Z_in ∥ Z_w) · Z_w / (Z_in + Z_w)

with Z_in = R + jωL the channel's input impedance and Z_w = 1/(jω · 2 pF) the
cartridge wiring. i_el(t) is the imaginary part of I·e^(jωt), since the
excitation is a sine.

The channel (`model/leaquad_model.sv`) then steps, every dt = T_LO / 1000,

    tia_out  ← tia_out + (Zt · (i_el + i_n) − tia_out) · (1 − e^(−dt/τ_p)),   τ_p = 1/(2π f_p)
    v_x      ← v_x + (G_I · π/2 · lo_I · tia_out + V_X0 − v_x) · (1 − e^(−dt/τ_out))
    v_y      ← v_y + (G_Q · π/2 · lo_Q · tia_out + V_Y0 − v_y) · (1 − e^(−dt/τ_out))

where lo is +1 while the pair's P pin alone is high, −1 while its N pin alone
is high, and 0 otherwise. G_I and G_Q are the averaged output per volt of
input sine in phase with the LO, which a square LO gives at 2/π of its
switching gain, so the model switches at G · π/2. The noise i_n is white
Gaussian from a seeded Box-Muller generator with standard deviation
i_noise · sqrt(1/(2 dt)), i_noise being the TIA's input noise density. The
testbench (`model/reading_tb.sv`) drives the LO pins with the channel's phase
convention, lets the outputs settle for 20 LO cycles and prints the averages
of v_x and v_y over the next 5 whole cycles.

The model leaves out compression, the mixers' delay and the kickback of the
mixers onto TIA_OUT. LO edges and dead time enter only through G, and
calibration removes the delay. TIA_OUT reaches the mixers one sample late,
which is 0.36° at 1000 samples a cycle and which calibration removes as well.
With all that left out, the model bench finds the model against the
transistor channel as below (`signoff sim signoff/leaquad.toml model --corner
CORNER` at each corner, extracted TIA leaves).

| Corner | \|Y\| of 10 kΩ + 22 pF | G, model against channel |
|---|---|---|
| tt_1v80_27C | 0.11 % | 24.97 against 24.81 kV/A, 0.65 % |
| ss_1v70_0C | 0.05 % | 28.51 against 28.40 kV/A, 0.38 % |
| ff_1v90_85C | 0.17 % | 21.27 against 21.06 kV/A, 1.01 % |

## Parameters

The parameter file has one name and value a line, and `#` starts a comment.
The model stops with an error on a missing, repeated, unknown or garbled
parameter.

| Name | Meaning | tt_1v80_27C |
|---|---|---|
| zt_ohm | transimpedance TIA_OUT − REF per ampere into EL below the pole, with its sign, scaled so that the model's magnitude at f_LO is the TIA's | 68.7 kΩ |
| pole_hz | −3 dB frequency of the transimpedance | 20.2 MHz |
| zin_ohm | real part of Z_in at f_LO | 47.2 Ω |
| zin_h | imaginary part of Z_in at f_LO, over ω | 18.1 µH |
| inoise_a | input current noise density at f_LO | 2.65 pA/√Hz |
| gain_i, gain_q | mixer output averaged over whole LO cycles, per volt of in-phase input | 0.367 |
| offset_x_v, offset_y_v | mixer outputs with no input, averaged | below 1 nV |
| tau_s | output time constant, MIM filter with the ADC load | 1.97 µs |
| zt_low_ohm, pole_low_hz, zin_low_ohm, zin_low_h, inoise_low_a | the same five TIA figures in the low gain range | 7.42 kΩ, 78.1 MHz, 24.8 Ω, 8.9 µH, 2.95 pA/√Hz |

The tt_1v80_27C column is from the model bench at that corner with the
extracted TIA leaves, except the low-range row, which is from the same bench
on the schematic core before tia_core was drawn.

The gain range is a plusarg of the reading testbench, `+range=0` (the
default) or `+range=1`. With `+range=1` the five low-range figures take the
place of the TIA's, and the mixers and the output filter stay as they are,
because the mixers are characterised once, at the high range's TIA_OUT
level. In the low range TIA_OUT sits about 0.2 V higher, which the model
leaves out. The offsets are zero without mismatch, so at the three
corners they are below 1 nV.

The TIA is fitted at f_LO. |zt| of the drawn TIA falls by 2.7 % between 10 kHz
and 1 MHz (70.5 kΩ to 68.7 kΩ at tt), most of it below 100 kHz where the
reference filter acts, while its 20 MHz pole accounts for 0.1 %. The model has
one pole, so we keep the pole at the table's −3 dB frequency and scale zt_ohm
so that |zt_ohm / (1 + j f_LO / pole_hz)| is the table's |zt| at f_LO. The
lag at f_LO is then 0.8° short of the table's (2.8° against 3.7° at tt),
which calibration removes. Below f_LO the model's G reads up to 2.5 % low,
which the sweep's calibration at each frequency takes out of |Y| and phase.
With zt taken at 10 kHz, the model's G was 3.3 % above the transistors' at
tt.

## Model bench

`model` in `signoff/leaquad.toml` is a command bench, `tclsh model/bench.tcl`,
that signoff runs once for each corner with the corner's models
(`$SIGNOFF_HEADER`) and the leaf cells (`$SIGNOFF_NETLIST`), extracted where
they are drawn. The script builds each deck from a bench under `benches/`
(the TIA's two are the decks of the `tia_ac` and `tia_noise` rows, which write
their complex response and noise spectrum as tables) with its includes inlined and the leaf cells taken from signoff's netlist,
runs ngspice in a folder of its own, and stops with an error when ngspice
fails or its log shows an error or a transient operating point.

| Step | Deck | Gives |
|---|---|---|
| TIA, AC | `benches/tia_ac.sp` | zt_ohm, pole_hz, zin_ohm, zin_h, and TIA_OUT's level for the mixer decks |
| TIA, noise | `benches/tia_noise.sp` | inoise_a, from the spectrum at f_LO |
| Mixers, LO held, AC | `benches/model/mixer_ac.sp` | tau_s |
| Mixers, LO running | `benches/model/mixer_tran.sp` | gain_i, gain_q, offset_x_v, offset_y_v |
| Model | `model/*.sv` | offset, calibration and 10 kΩ + 22 pF readings, in eight sets |
| Channel | `benches/channel_admittance.sp` | the same three readings on transistors |
| TIA, low range | `tia_ac.sp` and `tia_noise.sp` with `range` set to 1 | the five low-range figures |
| Model and channel, low range | the model with `+range=1`, `channel_admittance.sp` with `range` set to 1 | the same three readings in the low range, two model sets |

Both sets of readings go through `scripts/ymag.tcl`. Every model reading has
a noise seed of its own, so the TIA's noise does not cancel between the
offset, calibration and load readings. Reading i of a run gets the seed
(1000·s + i) mod (2³¹ − 1) + 1, where s is `SIGNOFF_SEED` or, in a run
without mismatch where signoff gives none, the seed of the header's
`.option seed`. The first set of three readings gives the model's figures,
and the sigma over all eight sets is printed beside them.

| Figure | Meaning | tt_1v80_27C |
|---|---|---|
| model_ymag_us, model_ymag_sigma_us | \|Y\| of 10 kΩ + 22 pF read by the model, and its sigma over eight sets | 81.807 µS, 0.038 µS |
| model_phase_deg, model_phase_sigma_deg | its phase and the phase's sigma | 35.798°, 0.036° |
| model_gain_kohm | G from the model's calibration reading | 24.973 kV/A |
| channel_ymag_us, channel_phase_deg, channel_gain_kohm | the same from the transistor channel | 81.895 µS, 35.834°, 24.812 kV/A |
| ymag_diff_pct | \|Y\| of the model against the channel's, in percent | 0.108 % |
| gain_diff_pct | G of the model against the channel's, in percent | 0.648 % |
| phase_diff_deg | difference of the two phases | 0.036° |

The tt_1v80_27C column is from `signoff sim signoff/leaquad.toml model
--corner tt_1v80_27C` with the extracted TIA leaves. ymag_diff_pct is held to
2 % by the model_agreement row, and gain_diff_pct to 2 % by the
model_gain_agreement row, both at every corner.

The low range runs the same comparison, on the same 30 mV readings of 10 kΩ
and 10 kΩ + 22 pF (3 µA, well inside the low range), and prints it as
model_low_ymag_us, channel_low_ymag_us, low_ymag_diff_pct, low_gain_diff_pct
and low_phase_diff_deg. No row holds them. On the schematic core at
tt_1v80_27C they read 0.085 % for |Y|, 0.27 % for G and 0.008° (`signoff sim
... model --corner tt_1v80_27C --schematic`).

The mixer decks drive TIA_OUT and REF through 1 kΩ at
the TIA's output level, and the transient one feeds both LO buffers from the
I pair, so that one reading gives both conversion gains. The short bench
`model_gain` (`tclsh model/bench.tcl --no-channel`) stops after the model's
readings and prints the conversion gain for the conversion_gain row. The
planted fault `tests/faults/half_mixer_load.patch` draws the mixer loads at
half their length, and that row fails through the model's figure.

## Tests

`tests/model.tcl` runs the model on parameter files in `tests/cases/` and
compares each raw reading with the equations above, written out again in
Tcl, to 0.01 % in magnitude and 0.01° in phase after the one-sample delay.
The cases are chosen so that each part of the model shows.

| Parameter file | Load | What shows |
|---|---|---|
| `model_params_inductive.txt` (47 Ω + 18 µH) | 1 kΩ, and 10 kΩ + 22 pF calibrated | the sign of the input reactance (11.8° of phase at 1 kΩ and 1.1 % of calibrated \|Y\|, from the equations) |
| `model_params_wiring.txt` (200 kΩ input) | 10 kΩ | the wiring's share of the current (0.37 of it) |
| `model_params_slow_pole.txt` (pole at 1 MHz) | 10 kΩ | the pole (45° and 3 dB) |
| `model_params_ideal.txt` | 10 kΩ + 22 pF | G = 25.001 kV/A from the calibration reading |

Two further tests read the same noisy case with two seeds and check that the
readings differ, and that the bench's seeds are distinct over a run.

## Sweep

`make sweep` runs the model bench, the `tia_range` block bench and the
transistor channel at 10 kHz and 100 kHz (`benches/sweep/sweep.toml`) at
tt_1v80_27C. `model/sweep.tcl` then reads both Randles states from 10 kHz to
1 MHz with calibration at each frequency, 20 noise seeds a frequency with the
noise density of that frequency, and resistive loads from 4.7 kΩ to 1 MΩ at
1 MHz. It writes `build/sweep/sweep.txt`, `loads.txt` and `summary.txt`, and
`model/compare.tcl` writes the differences at the two transistor points to
`check.txt`. `make plots` draws the datasheet's curves from these folders. The
results are in the datasheet.
