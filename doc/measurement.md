# Measurement library and |Y| script

`lib/measure.tcl` turns ngspice output into the channel's figures. A bench's post script sources it, reads the files that the deck wrote with `wrdata`, and prints each figure as `name = number`. Every procedure raises a Tcl error with a plain message on bad input, so a post script that lets the error through exits non-zero and the run is void. `scripts/ymag.tcl` computes |Y| and φ from a file of calibrated readings.

## Writing data from a deck

A deck writes its vectors like this:

```
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata outputs.txt v(vxp) v(vxn) v(vyp) v(vyn)
```

The first line of the file holds the names, scale first (`time` or `frequency`), and every following line holds one point. `wr_singlescale` must be set, because without it every vector gets its own scale column and `read_table` refuses the repeated name. We set `numdgt=12` because the default nine significant digits resolve only 1 ps at 200 µs, and two transient points closer than that would print with equal times, which the waveform procedures refuse.

A complex AC vector comes out as two columns under the same name, real part first. `read_table` stores them as `real(NAME)` and `imag(NAME)`, and `complex_column` returns them as a list of `{re im}` pairs. For example, `wrdata run.txt v(out) i(v1)` after an AC run gives the columns `frequency real(v(out)) imag(v(out)) real(i(v1)) imag(i(v1))`.

## Procedures

All procedures are in the namespace `measure`. Times are in seconds, frequencies in hertz and angles in degrees. Every number that a procedure reads from text goes through `parse_number`, which takes decimal forms only and refuses `inf`, `nan` and numbers that overflow a double, such as 1e999.

| Procedure | Result |
|---|---|
| `read_text path` | the file's text, or an error when it is missing |
| `read_rows path` | `{line_number fields}` for every non-blank line, or an error when there is none |
| `read_table path` | dict of column name to a list of numbers |
| `complex_column table name` | list of `{re im}` for a complex column |
| `cycle_averages t v period ?start?` | average of v over every whole cycle from start (default: the first sample) |
| `tone t v freq start cycles` | `{amplitude phase}` with v ≈ A·sin(2πft + φ), over exactly `cycles` cycles from start |
| `settle_cycles xs ys ?tolerance? ?final_count?` | cycles until the whole-cycle averages of X and Y stay in the band |
| `admittance offset calibration load calibration_ohm` | dict with `ymag` (S) and `phase_deg` |
| `conversion_gain offset calibration excitation_v calibration_ohm` | G in V/A |
| `two_resistor_admittance offset first first_ohm second second_ohm load` | dict with `ymag` (S), `phase_deg`, `impedance` and `series` (`{re im}` in Ω) |
| `impedance_series_rc r c f`, `impedance_randles rb cdl rct f` | complex impedance `{re im}` |
| `admittance_of z` | `{ymag phase_deg}` of 1/z |
| `mean_sigma values` | `{mean sigma}`, sigma with n − 1 in the denominator |
| `worst args`, `worst_abs args` | value of largest magnitude with its sign, and its magnitude |
| `loop_gain_tian v_run1 i_run2` | list of complex T |
| `phase_margin freqs gain` | `{pm_deg crossover_hz}` |
| `compression_db gain_small gain_big` | 20·log10(gain_small/gain_big), positive for compression |
| `compression_point amplitudes compressions ?target_db?` | amplitude at which the compression first reaches target_db (default 1 dB) |
| `cycle_extremes t v period ?start?` | `{min max}` of v over every whole cycle from start (default: the first sample) |

Samples need not be evenly spaced. The waveform procedures integrate by the trapezoidal rule and interpolate linearly at the cycle edges, and they need strictly increasing time. A cycle edge that lies within 1e-9 of a period outside the record is taken as the record end.

`cycle_extremes` takes the interpolated values at both cycle edges as well as every sample inside the cycle, so a ramp gives its edge values. The benches use its last cycle, for example the least vds − vdsat of the mixer input pair (`mixer_lo`) and the peak-to-peak of EL with the excitation off (`el_pp_uv`).

`settle_cycles` takes the final value of X and Y as the mean of their last `final_count` averages (5 by default) and the band as `tolerance` (0.005 by default) times the final magnitude sqrt(X² + Y²). It returns the number of cycles from the start of the list to the end of the first cycle after which every average of both outputs is inside the band, so a list that is settled from its first cycle gives 1. It fails when that cycle lies in the final window. Note that the final value follows the tail of the record, so a record that drifts by less than the band per cycle can look settled when it is too short. The channel benches run the transient for at least twice the expected settling time.

`compression_point` sorts the points by amplitude, so they can be given in any order, and interpolates linearly between the two neighbouring amplitudes whose compressions bracket the target. For example, 0.9 dB at 7.5 µA and 1.3 dB at 9 µA give a 1 dB point of 7.875 µA. It fails when the smallest amplitude is already at the target or the largest has not reached it, and when an amplitude is given twice. The input range bench (`tia_range` in the block benches) uses it on the fundamental of TIA_OUT − REF at six amplitudes from 3 µA to 12 µA against a 0.3 µA reference. As a check of the interpolation, the 7.7 µA that it gave at tt_1v80_27C (schematic) was run as a level of its own and compressed by 1.004 dB.

`admittance` subtracts the offset from both readings. |Y| is |load| / |calibration| / R_cal and the phase is the angle of the load less the angle of the calibration, wrapped to (-180°, 180°].

## Two-resistor calibration

The one-resistor calibration takes the channel as a gain alone, so an impedance Z_s in series with the load (the 50 Ω source, an electrode switch, the TIA's input impedance) stays in the result as (R_cal + Z_s) / (Z + Z_s). For example, 47 Ω + j113 Ω of input impedance behind the 50 Ω source leaves 33 kΩ reading 0.68 % high and 0.45° off after calibration on 10 kΩ. With a second known resistor, both the gain and Z_s can be removed. After the offset is subtracted, a reading V = V_X + jV_Y of a load Z follows

    1/V = a·Z + b,

with complex a (one over the gain) and b = a·Z_s. Two resistors R_1 and R_2 with readings V_1 and V_2 give

    a = (1/V_1 − 1/V_2) / (R_1 − R_2),   b = 1/V_1 − a·R_1,

and the load's own impedance is Z = (1/V − b) / a, with Y = 1/Z. `two_resistor_admittance` returns |Y|, its phase, Z and Z_s = b/a. With Z_s = 0 it gives exactly what `admittance` gives on the first resistor. It fails when the two resistors are equal, when the two calibration readings are equal, or when any reading equals the offset. The channel_resistors bench puts 10 kΩ and 100 kΩ on two electrode pins. The method assumes the same series impedance on every pin, so whatever differs between the pins stays in the result.

`benches/post/two_resistor.tcl` reads the channel_resistors bench: readings `offset`, `cal_10k`, `cal_100k`, `load_33k`, `load_330k` and `load_1meg` (33 kΩ, 330 kΩ and 1 MΩ at 30 mV), each a wrdata file of `vx vy idd v(el)` as in `channel_admittance`. It prints, for each load, the |Y| error (%) and phase error (°) against 1/R with both calibrations, the worst magnitudes of the two-resistor errors for the rows, and the series impedance that the two resistors found.

| Figure | Meaning | Row |
|---|---|---|
| two_ymag_err_pct_33k, _330k, _1meg | signed \|Y\| error with the two-resistor calibration | |
| two_phase_err_deg_33k, _330k, _1meg | signed phase error with the two-resistor calibration | |
| one_ymag_err_pct_33k, _330k, _1meg | signed \|Y\| error with the 10 kΩ calibration alone | |
| one_phase_err_deg_33k, _330k, _1meg | signed phase error with the 10 kΩ calibration alone | |
| two_ymag_err_pct | largest \|two_ymag_err_pct_*\| | two_resistor_magnitude, ≤ 0.5 % |
| two_phase_err_deg | largest \|two_phase_err_deg_*\| | two_resistor_phase, ≤ 0.3° |
| series_real_ohm, series_imag_ohm | Z_s = b/a | |

## Loop gain

The loop is broken at one point, between node A, where the signal comes back, and node B, which drives the rest of the loop. For a boost loop broken at the OTA output, A is the OTA output and B is the M2 gate. The probe is a series voltage source and a shunt current source:

```
Vtian loop_b loop_a dc 0 ac 1
Itian 0 loop_a dc 0 ac 0

.control
ac dec 50 1k 1g
wrdata tian_run1.txt v(loop_a)
alter @vtian[acmag]=0
alter @itian[acmag]=1
ac dec 50 1k 1g
wrdata tian_run2.txt i(vtian)
.endc
```

Run 1 is a voltage injection and run 2 a current injection at A. By Middlebrook's relation 1/(1+T) = 1/(1+T_v) + 1/(1+T_i), which Tian's method evaluates from the same two runs, T = (I@2 − V@1)/(1 + V@1 − I@2). Here V@1 is V(loop_a) in run 1 and I@2 is I(Vtian) in run 2, the current that ngspice reports into the positive node. The result holds with both sides of the break loaded. T is positive and real at low frequency for a negative-feedback loop, and `phase_margin` fails when the phase at the lowest frequency is beyond ±90°, which is what a reversed probe gives.

A post script, which starts in the project root, then reads:

```tcl
source lib/measure.tcl
set run1 [measure::read_table [file join $env(SIGNOFF_DIR) tian_run1.txt]]
set run2 [measure::read_table [file join $env(SIGNOFF_DIR) tian_run2.txt]]
set gain [measure::loop_gain_tian [measure::complex_column $run1 v(loop_a)] \
    [measure::complex_column $run2 i(vtian)]]
lassign [measure::phase_margin [dict get $run1 frequency] $gain] pm crossover
puts [format "pm_deg = %.2f" $pm]
```

`phase_margin` takes the first frequency where |T| falls through 1, interpolating log|T| on log f, and returns 180° + arg T there, with the phase unwrapped from the lowest frequency. It fails when |T| never falls through 1 in the sweep.

The method is described in M. Tian et al., "Striving for small-signal stability", IEEE Circuits and Devices Magazine, 2001, and the relation in R. D. Middlebrook, "Measurement of loop gain in feedback systems", International Journal of Electronics, 1975.

## Mismatch samples

`signoff sim CONFIG BENCH --samples N` prints each figure's least and greatest value and its sigma over the samples, but neither the mean nor the value of each sample. Each sample leaves its own folder, `CORNER_sample_K`, under `spec/BENCH` in the run's output folder, with what the deck printed in `run.log` and what the post script printed in `post.log`. `benches/post/sample_stats.tcl` reads them and prints the mean and sigma of the figures named:

```
tclsh benches/post/sample_stats.tcl build/signoff/blocks.mixer_offset/spec/mixer_offset tt_1v80_27C vos_mv
```

It fails when the corner has no samples there or when a sample prints a figure other than exactly once. Its sigma is `mean_sigma`'s, which is the one that signoff prints. `make blocks` runs `mixer_offset` this way on 20 samples at tt_1v80_27C, because without mismatch the mixer has no offset to measure.

## Readings file for ymag.tcl

```
# 10 kOhm + 22 pF at 1 MHz
excitation_v 0.03
calibration_ohm 10000
offset      0.0021       -0.0013
calibration 0.565915572  -0.206512086
load        0.469668822   0.131741956
```

The readings are V_X and V_Y in volts, each averaged over whole LO cycles after settling. Every line must be present exactly once, and blank lines and `#` comments are allowed. The script prints `ymag_us`, `phase_deg` and `gain_v_per_a`. On a missing, repeated or garbled line it prints a message on stderr and exits with 1. Numbers are read as decimal even with a leading zero, and `inf`, `nan` and numbers beyond the double range (1e999) are refused.

For the two-resistor calibration, the file holds two more lines, the second resistor and its reading:

```
second_calibration_ohm 100000
second_calibration     0.0580  -0.0220
```

Both must be given, or neither. The `calibration` line is then the first resistor, and the script prints `two_ymag_us`, `two_phase_deg`, `series_real_ohm` and `series_imag_ohm` after the three figures of the one-resistor calibration.

Since the phase is taken against the calibration reading, exchanging V_X and V_Y in every reading negates the phase, the same as negating V_Y. Exchanging them in the load reading alone gives 90° − φ when the calibration reading lies on the X axis.

## Tests

`tclsh tests/run.tcl` runs every test, prints one line per test and ends with `N passed, M failed`. It exits non-zero when a test fails or none ran. The files that the tests read are in `tests/cases/`, among them `tian_two_pole.sp`, a loop of ideal elements that the loop-gain test runs in ngspice. That test fails when ngspice is not on the path.
