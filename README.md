# Leaquad

Leaquad is a label-free impedance readout channel for one microelectrode of a
disposable DNA-assay chip in a wearable reader, built on SKY130 1.8 V devices.
The electrode current enters a common-gate transimpedance amplifier whose
input transconductance is multiplied by a gain-boost OTA, so the electrode node
stays at a virtual ground well past 1 MHz. The TIA output is compared with a
filtered replica TIA, mixed down by two source-degenerated Gilbert cells driven
by quadrature LO pairs, and low-pass filtered by MIM capacitors into the DC
outputs V_X and V_Y. Each mixer's quad is driven by its own LO buffer, whose
gates overlap high so that the mixer input pair stays saturated through every
LO transfer. After an offset and a 10 kΩ calibration reading, |Y| and the
phase of the load follow from V_X and V_Y.

```
 excitation  50R    electrode (Randles + 2 pF)
 VCM + sine --/\/\--[ R_B --( C_DL || R_CT ) ]--+-- EL
                                                |
     +------------------ tia_core --------------+--------------------+
     |  boost_ota --> M2 gate   tia_cg (M2, M1, R_L, PMOS source) ---+--> TIA_OUT
     |  boost_ota --> replica tia_cg --------------------------------+--> REF_RAW
     +---------------------------------------------------------------+
         TIA_OUT ---------------------------+-----------------+
         REF_RAW -- ref_filter -- REF ------+                 |
                         LOI -- lo_buffer -- mixer I --> VXP/VXN
                         LOQ -- lo_buffer -- mixer Q --> VYP/VYN
 IBIAS --> bias (mirrors, VCM, filtered gate lines) --> every block
```

## Results

Every figure below comes from the schematic with estimated wire loads (no
block is drawn yet), in the `signoff run` of this commit on this machine. A
row with temperatures runs at 0, 27 and 85 °C at each corner, and the worst
figure names where it was found. Corners are tt_1v80_27C, ss_1v70_0C (res and
cap high) and ff_1v90_85C (res and cap low).

| Row | Bench | Limit | Typical | Worst | Where |
|---|---|---|---|---|---|
| Transimpedance at 1 MHz | tia_ac | ≥ 94 dBΩ | 96.8 dBΩ | 95.4 dBΩ | ff, 0 °C |
| −3 dB bandwidth | tia_ac | ≥ 5 MHz | 25.5 MHz | 20.5 MHz | ss, 85 °C |
| Input impedance at 1 MHz | tia_ac | ≤ 300 Ω | 100 Ω | 146 Ω | ss, 85 °C |
| Input noise at 1 MHz | tia_noise | ≤ 4 pA/√Hz | 2.65 pA/√Hz | 2.98 pA/√Hz | ff, 85 °C |
| TIA compression at 3 µA | tia_compression | ≤ 1 dB | 0.047 dB | 0.083 dB | ff, 85 °C |
| Boost-loop phase margin (worst of three loops) | boost_loop | ≥ 55° | 67.2° | 64.3° | ff, 0 °C |
| Start-up | startup | start_ok = 1 | 1 | 1 | every point |
| \|Y\| error, 10 kΩ + 22 pF | channel_admittance | ≤ 3 % | 0.93 % | 1.01 % | ff |
| Phase error, 10 kΩ + 22 pF | channel_admittance | ≤ 2° | 0.10° | 0.15° | ff |
| \|Y\| error, 8 mismatch samples | channel_admittance | ≤ 3 % | | 1.12 % | sample 6 |
| Phase error, 8 mismatch samples | channel_admittance | ≤ 2° | | 0.16° | sample 2 |
| Channel compression through the mixers | channel_compression | ≤ 0.1 dB | 0.054 dB | 0.087 dB | ff |
| Settling of V_X, V_Y (Randles cell) | channel_tt | ≤ 100 cycles | 11 cycles | | typical only |
| \|Y\| error, Randles cell | channel_tt | ≤ 3 % | 0.069 % | | typical only |
| Phase error, Randles cell | channel_tt | ≤ 2° | 0.019° | | typical only |
| Supply current (VDD pin, with the reader's IBIAS) | channel_tt | ≤ 300 µA | 169 µA | | typical only |
| V_X offset, mean ± 3σ over 20 samples (stretch) | channel_offset | ±10 mV | | −2.0 mV | |
| V_Y offset, mean ± 3σ over 20 samples (stretch) | channel_offset | ±10 mV | | −1.4 mV | |
| Input noise (stretch) | tia_noise | ≤ 2 pA/√Hz | 2.65 pA/√Hz | 2.98 pA/√Hz | unmet |
| Model against transistors | model | ≤ 2 % | | | not built |

What is not met or not built yet is listed in `signoff/pending`, which CI
prints: the real-number model, the layout of tia_core, the datasheet, two of
the three planted faults, the corner crossings and the noise stretch row.

## Using it

```
make          # the channel at typical on 10 kOhm + 22 pF: |Y|, phase and the verdict
make check    # the test command: measurement tests, then signoff run on each configuration
make blocks   # block benches (TIA operating point, OTA offset, mixer, LO crossings, reference filter) at the three corners
```

`make check` runs `tclsh tests/run.tcl`, prints `signoff/pending`, and runs
`signoff run` whole on every configuration in `signoff/`. On this 8-core
machine `make check` took 49 s of wall time (4 min 45 s of CPU), and the whole
`.ci/run` on a fresh clone took 52 s.

## Tools

| Tool | Use |
|---|---|
| signoff | the project's sign-off: runs every bench at every corner and mismatch sample and holds each figure to its row |
| ngspice 45 | all simulation |
| SKY130 PDK (sky130A under `$PDK_ROOT`) | device models |
| Tcl 8.6 (`tclsh`) | post scripts, measurement library, \|Y\| script, tests |

The last line of `signoff run` is its verdict, and only `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that everything that failed is on the pending
list, which is where the channel stands today.

## Where things are

| Path | Contents |
|---|---|
| `ip/` | one subcircuit a block: tia_cg, boost_ota, tia_core, ref_filter, mixer, lo_buffer, bias, and the top level leaquad |
| `benches/` | one ngspice deck a bench, the shared fixtures in `benches/fixtures/`, and the post scripts that turn waveforms into figures in `benches/post/` |
| `benches/blocks/` | block benches for design work, with their own configuration, run by `make blocks` and not by CI |
| `lib/measure.tcl` | whole-cycle averages, tones, settling, calibrated admittance, loop gain and phase margin |
| `scripts/ymag.tcl` | \|Y\| and phase from V_X and V_Y readings |
| `signoff/` | the locked limits, the configuration and the pending list |
| `tests/` | known-answer tests (`tests/run.tcl`), their inputs and the planted faults |
| `doc/` | design notes, the design review table and the measurement library's guide |

## Calibration and measurement

A reading averages V_X and V_Y over the last five whole LO cycles of a 30 µs
transient, as the reader's ADC does. The benches take one reading with the
excitation off (offset), one on the 10 kΩ calibration resistor and one on the
load, each from a fresh operating point. With the offset subtracted,

|Y| = |V_load| / |V_cal| / 10 kΩ and φ = arg(V_load) − arg(V_cal),

which is the specification's |Y| = sqrt(V_X² + V_Y²)/(G·V_e) with the
conversion gain G taken from the calibration reading. LOQ leads LOI by 90°,
so V_Y follows +sin φ and a capacitive load reads a positive phase. The
settling count uses whole-cycle averages from the start of the excitation,
with the band at 0.5 % of the final sqrt(V_X² + V_Y²).

Every bench prints its operating point (EL − VCM and both boost outputs) and
stops with an error when a loop is out of its window or when ngspice fell back
to a transient operating point.
