# Leaquad

Leaquad is a label-free impedance readout channel for the microelectrodes of a
disposable DNA-assay chip in a wearable reader, built on SKY130 1.8 V devices.
A multiplexer connects one of eight working electrodes (WE0 to WE7) to the
channel and parks the other seven at a buffered copy of VCM. The electrode
current enters a common-gate transimpedance amplifier whose input
transconductance is multiplied by a gain-boost OTA, and the OTA senses the
selected pin itself through a switch that carries no current, so the pin stays
at a virtual ground well past 1 MHz. The TIA output is compared with a filtered
replica TIA, mixed down by two source-degenerated Gilbert cells driven by
quadrature LO pairs, and low-pass filtered by MIM capacitors into the DC
outputs V_X and V_Y. Each mixer's quad is driven by its own LO buffer, whose
gates overlap high so that the mixer input pair stays saturated through every
LO transfer. The control logic `leaquad_ctrl` takes the reader's SPI frames and
changes electrodes break-before-make. Its RANGE bit switches both TIA stages
to a low gain range, 20 dB down, for loads from 1 kΩ to 10 kΩ read at 10 mV.
After an offset and a 10 kΩ calibration
reading, |Y| and the phase of the load follow from V_X and V_Y, and a second
calibration resistor also removes the impedance in series with the load.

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
     |  RANGE: both stages to the low range (R_L || XRX, more sink)      |
     +--------------------------------------------------------------------+
         TIA_OUT ---------------------------+-----------------+
         REF_RAW -- ref_filter -- REF ------+                 |
                         LOI -- lo_buffer -- mixer I --> VXP/VXN
                         LOQ -- lo_buffer -- mixer Q --> VYP/VYN
 IBIAS --> bias (mirrors, VCM, filtered gate lines) --> every block
 CLK, RSTB, SCLK, CSB, SDI --> leaquad_ctrl --> SW0..SW7 --> emux (TIE = NOR of SW);  SDO <--
                                            +--> RANGE --> tia_core
```

## Results

The figures below come from the `signoff run` of CI (`.ci/run` on a fresh
clone of this tree). In every bench the drawn leaves of the TIA core (tia_cg
and boost_ota, main and replica) are simulated from their extracted layout,
capacitance only, while the bias block, multiplexer, reference filter, LO
buffers and mixers stay schematic with estimated wire loads, as does the
wiring between the leaves inside tia_core. signoff therefore reports each row
as "met on the schematic", because not every block is drawn. A row with
temperatures runs at 0, 27 and 85 °C at each corner, and the worst figure
names where it was found. Corners are tt_1v80_27C, ss_1v70_0C (res and cap
high) and ff_1v90_85C (res and cap low).

The bias block has been drawn since that CI run and is now simulated from its
extracted layout as well. At tt_1v80_27C the drawn bias moves the VDD ripple
at f_LO from 0.506 to 0.491 nA/mV and leaves the tia_ac rows within 0.01 dB,
0.01 MHz and 0.1 Ω (`signoff sim`, one corner, 27 °C). The other corners have
not been run with it.

Every bench runs the shipped top `leaquad` as a reading uses it. Each WE pin
carries 2 pF of cartridge wiring and the kit's one-diode analog pad, whose two
ESD diodes sit on VDD and VSS at their drawn size. The TIA benches drive WE0
with WE0 selected, so their figures include the force and sense switches and
the pad, and nothing of the bench touches EL. The channel benches read the
calibration resistor on WE0 and the load on WE5, with every other cell on the
excitation and parked.

| Row | Bench | Limit | Typical | Worst | Where |
|---|---|---|---|---|---|
| Transimpedance at 1 MHz, into WE0 | tia_ac | ≥ 94 dBΩ | 96.8 dBΩ | 95.3 dBΩ | ff, 0 °C |
| −3 dB bandwidth | tia_ac | ≥ 5 MHz | 21.4 MHz | 17.2 MHz | ss, 85 °C |
| Input impedance at 1 MHz, at WE0 | tia_ac | ≤ 300 Ω | 126 Ω | 185 Ω | ss, 85 °C |
| Input noise at 1 MHz (.noise), source on WE0 | tia_noise | ≤ 4 pA/√Hz | 2.69 pA/√Hz | 3.03 pA/√Hz | ff, 85 °C |
| TIA compression at 3 µA | tia_compression | ≤ 1 dB | 0.051 dB | 0.091 dB | ff, 85 °C |
| Boost-loop phase margin, worst of WE0 with the electrode, WE0 with the cartridge removed, the gap state and the replica | boost_loop | ≥ 55° | 64.2° | 58.6° | ff, 85 °C |
| Start-up | startup | start_ok = 1 | 1 | 1 | every point |
| \|Y\| error, 10 kΩ + 22 pF | channel_admittance | ≤ 3 % | 1.06 % | 1.23 % | ff |
| Phase error, 10 kΩ + 22 pF | channel_admittance | ≤ 2° | 0.057° | 0.088° | ff |
| \|Y\| error, 8 mismatch samples | channel_admittance | ≤ 3 % | | 1.37 % | sample 1 |
| Phase error, 8 mismatch samples | channel_admittance | ≤ 2° | | 0.13° | sample 7 |
| Settling of V_X, V_Y (Randles cell) | channel_tt | ≤ 100 cycles | 11 cycles | | typical only |
| \|Y\| error, Randles cell | channel_tt | ≤ 3 % | 0.076 % | | typical only |
| Phase error, Randles cell | channel_tt | ≤ 2° | 0.022° | | typical only |
| Supply current (VDD pin, with the reader's IBIAS) | channel_tt | ≤ 300 µA | 174 µA | | typical only |
| \|Y\| of the model against the transistors | model | ≤ 2 % | 0.074 % | 0.16 % | ff |

Rows of the project's own, from the design reviews:

| Row | Bench | Limit | Typical | Worst | Where |
|---|---|---|---|---|---|
| Channel compression through the mixers (1 ns step limit) | channel_compression | ≤ 0.1 dB | 0.059 dB | 0.091 dB | ff |
| Channel compression, 4 mismatch samples | channel_compression_mismatch | ≤ 0.1 dB | | 0.065 dB | sample 1 |
| Boost-loop phase margin through WE0 on the kit's pad, with the electrode and with the cartridge removed | boost_loop | ≥ 55° | 64.2° | 58.6° | ff, 85 °C |
| VDD ripple at f_LO, referred to the input, pad diodes in | supply_ripple | ≤ 1 nA/mV | 0.51 nA/mV | 0.54 nA/mV | ss, 0 °C |
| VDD ripple at 3 f_LO, weighted by 1/3 | supply_ripple | ≤ 1 nA/mV | 0.47 nA/mV | 0.53 nA/mV | ss, 0 °C |
| \|Y\| error, 10 kΩ + 22 pF, 20 ns LO edges | channel_slow_edges | ≤ 3 % | 1.05 % | 1.22 % | ff |
| Phase error, 10 kΩ + 22 pF, 20 ns LO edges | channel_slow_edges | ≤ 2° | 0.053° | 0.081° | ff |
| Conversion gain G, read by the model | model_gain | 18 to 36 kV/A | 25.0 kV/A | 21.3 and 28.6 kV/A | ff and ss |
| G of the model against the transistors | model | ≤ 2 % | 0.76 % | 1.11 % | ff |

Rows of the multiplexer and the control logic:

| Row | Bench | Limit | Typical | Worst | Where |
|---|---|---|---|---|---|
| Input impedance at 1 MHz at the selected WE pin | we_ac | ≤ 300 Ω | 126 Ω | 185 Ω | ss, 85 °C |
| Current into EL from seven parked 10 kΩ cells at 30 mV, 1 MHz | we_ac | ≤ 100 pA | 27.5 pA | 49.5 pA | ff, 85 °C |
| \|Y\| and phase error, 10 kΩ + 22 pF on WE5, calibrated on WE0 | channel_admittance | ≤ 3 %, ≤ 2° | 1.06 %, 0.057° | 1.23 %, 0.088° | ff |
| Boost-loop phase margin through WE0 on the kit's pad, cartridge removed | boost_loop | ≥ 55° | 64.2° | 58.6° | ff, 85 °C |
| Supply current, every corner | channel_admittance | ≤ 300 µA | 174 µA | 177 µA | ff |
| Force-path R_on, WE0 to EL | emux_ron | ≤ 100 Ω | 56.5 Ω | 89.3 Ω | ss, 85 °C |
| VPARK buffer phase margin | vpark_loop | ≥ 60° | 103.7° | 101.9° | ss, 0 °C |
| VPARK within 10 mV of VCM over the last 10 µs after the supply ramp | startup | 1 | 1 | 1 | every point |
| Settling after an SPI write from 10 kΩ + 22 pF on WE5 to the Randles cell on WE2, C_DL started 10 mV off its parked level (logic in d_cosim) | channel_switch | ≤ 100 cycles | 16 cycles | 21 cycles | ff |
| 33 kΩ, 330 kΩ and 1 MΩ at 30 mV, two-resistor calibration, \|Y\| | channel_resistors | ≤ 0.5 % | 0.14 % | 0.32 % | ss, 1 MΩ |
| The same, phase | channel_resistors | ≤ 0.3° | 0.028° | 0.14° | ss, 1 MΩ |
| Logic bench failures, RTL and sky130hd netlist | logic_bench | 0 | 0 and 0 of 1539 checks | | one run |
| Setup slack, ss_n40C_1v60, 5 % derate: CLK group at 32 MHz, SCLK group at 10 MHz | logic_flow | ≥ 0 ns | 22.83 ns (CLK), 9.014 ns (SCLK) | | one run |
| Hold slack, ff_n40C_1v95, 5 % derate, CLK group | logic_flow | ≥ 0 ns | 0.1106 ns | | one run |
| Routing and DRC violations | logic_flow | 0 | 0 and 0 | | one run |

The setup row of `signoff/leaquad.toml` holds the worst of the groups, which
is the SCLK group (SDO against the master's SCLK edge).

Stretch rows, which gate nothing:

| Row | Bench | Limit | Figure |
|---|---|---|---|
| V_X offset, mean ± 3σ over 20 samples | channel_offset | ±10 mV | −1.50 mV to 1.10 mV |
| V_Y offset, mean ± 3σ over 20 samples | channel_offset | ±10 mV | −1.83 mV to 1.48 mV |
| Input noise | tia_noise | ≤ 2 pA/√Hz | 3.03 pA/√Hz at ff, 85 °C, unmet |

With the specification's one-resistor calibration the same resistive loads
read 1.1 % to 2.2 % high and 0.48° to 0.72° off, because the 150 to 240 Ω
in series with the calibration resistor (the source and the input impedance
at the pin) is not removed (`channel_resistors`, every corner). The control
logic, `leaquad_ctrl` in `logic/`, has 239 cells, 66 of them flip-flops, and
102 tap cells on a 98.6 µm square die (`logic_flow`).

The TIA core is now drawn as one cell, tia_core, with its leaves tia_cg and
boost_ota inside, and the bias block is drawn as a cell of its own. Both pass
DRC and LVS in `signoff/tia_core.toml`, whose own row holds the input
impedance of the drawn core at EL, with no pin selected, at 182 Ω at worst
(ss, 85 °C, `signoff run` of that configuration on the drawn tia_core). DRC
runs the kit's KLayout deck and Magic's drc(full) style. It does not run
antenna rules, nor density rules, which signoff checks only on cells marked
`density = true` (neither cell is). The areas are 31729 µm² (tia_core), of
which the leaves are 4122 µm² (tia_cg, with the low range) and 4170 µm²
(boost_ota), and 27394 µm² (bias, most of it the 25 pF of MIMs). The figures
in the tables above come from the CI run before tia_core was drawn. The layout, the wiring
capacitance of the nets that matter and the schematic against extracted
figures of the single-electrode channel are in `doc/layout.md`. The eight
corner crossings of supply, temperature and passives (`make crossings`) are in
`doc/design_notes.md`; they were run before the multiplexer. The input range
at 1 dB of TIA compression is 6.86 µA peak at ff_1v90_85C on the drawn leaves
(`make range`, run before the pins moved to the kit's pad).

Each channel row's figure was shown once to move by less than a tenth of its
margin when the step limit is halved and reltol tightened to 1e-4, at the
corner where its margin is least (design notes, Converged figures).

The datasheet, `doc/datasheet.md`, gives every figure with its conditions and
source, the pins and the SPI register, the input range, both calibrations with
worked examples, the sweep of both Randles states from 10 kHz to 1 MHz with
its dynamic range, and the curves. The real-number model and its bench are
described in `doc/model.md`.

`signoff/pending`, which CI prints, holds the noise stretch row, unmet at
3.03 pA/√Hz (the design notes record three attempts at it and why the best one
is not in the design), and one row under a key of its own for each part of the
plan that is not built yet: the low gain range, the quieter input stage, the
bias block drawn whole, the on-chip LO and excitation,
power-down, the supply in the mode that draws most, and the rest of the
channel drawn.

## Using it

```
make              # channel_admittance at typical: prints its figures (a list, not a verdict)
make check        # the test command: measurement tests, the layout, then signoff run on each configuration
make layout       # the drawn TIA core, its leaves and the bias block into build/gds/ (Magic)
make layout-png   # doc/CELL_layout.png for tia_cg, boost_ota, tia_core and bias from the built GDS (KLayout)
make blocks       # block benches (TIA operating point, OTA offset, mixer, LO crossings, reference filter, input range, noise by device, LO buffer trip point and delay) at the three corners
make crossings    # each block's shortest bench at the eight crossings of supply, temperature and passives
make sweep        # model sweep of both Randles states and the transistor channel at 10 kHz and 100 kHz, into build/sweep/
make range        # the TIA's 1 dB input range on the drawn leaves at the three corners, into build/range/
make plots        # the datasheet plots in doc/plots/ from the sweep's folders (gnuplot)
make logic-sim    # the control logic's bench on the RTL and on the sky130hd netlist (Yosys)
make logic-flow   # the control logic through OpenROAD (build/logic/orfs), DRC, and OpenSTA at the slow and fast corners
make logic-cosim  # the control logic in ngspice through d_cosim: one SPI frame, SW5 switching
```

`make check` runs `tclsh tests/run.tcl`, prints `signoff/pending`, builds the
layout, runs the d_cosim smoke deck, and runs `signoff run` whole on every configuration in `signoff/`:
`leaquad.toml` (every row of the channel and of the control logic, kind
models) and `tia_core.toml` (DRC, LVS and one row on the drawn TIA core, kind
analog). `make blocks`, `make crossings`, `make sweep`, `make range` and
`make plots` stay outside CI. CI (`.ci/run`) builds the layout, then runs
`make` beside `make check`, and prints the CPU time of each bench and of the
whole run. Every deck and command bench prints its own user and system time
as `cpu_s`, `scripts/cpu_report.tcl` adds them up by bench, and the whole
run's figure is the user and system time of all of CI's children. CI fails
above 200 CPU-minutes, so that a 2-core machine lands it within two hours.

On this 8-core machine, with nothing else running, the last CI run on a fresh
clone took 1133 s (18 min 53 s) of wall time and 125 CPU-minutes, of which
the benches' runs were 114.5 CPU-minutes. `signoff run` of
`signoff/leaquad.toml` took 899 s for its rows and 164 s for its four planted
faults. The same commit's figures repeat exactly from run to run, but its CPU
time does not: two runs of one earlier commit took 132 and 153 CPU-minutes,
with every bench slower by about the same factor in the second. The channel
transients are most of it:

| Bench | Runs | CPU-minutes |
|---|---|---|
| channel_admittance | 11 | 19.3 |
| channel_switch | 3 | 19.0 |
| channel_resistors (reltol 3e-4) | 3 | 16.0 |
| channel_compression (1 ns step limit) | 3 | 10.8 |
| channel_offset | 20 | 8.7 |
| channel_compression_mismatch | 4 | 8.2 |
| model | 3 | 6.8 |
| channel_slow_edges | 3 | 6.3 |
| startup (KLU) | 9 | 4.2 |
| tia_compression | 9 | 3.8 |
| channel_tt | 1 | 3.4 |
| logic_flow | 1 | 2.4 |
| boost_loop (KLU) | 9 | 1.7 |
| every other bench | 67 | 3.9 |

## Tools

| Tool | Use |
|---|---|
| signoff | the project's sign-off: runs every bench at every corner and mismatch sample, checks DRC and LVS of the drawn TIA core, and holds each figure to its row |
| ngspice 45 | all simulation |
| SKY130 PDK (sky130A under `$PDK_ROOT`) | device models, Magic's device generators and DRC rules |
| Magic, netgen | layout scripts, extraction and LVS (netgen through signoff) |
| KLayout | DRC deck (through signoff) and the layout pictures (`$PYTHON_EXE` with the klayout module) |
| Tcl 8.6 (`tclsh`) | post scripts, measurement library, \|Y\| script, the model bench, tests |
| Icarus Verilog 13 (`iverilog`, `vvp`) | the real-number model, the control logic's bench (RTL and netlist), and the logic in ngspice's d_cosim |
| Yosys 0.69 (`read_slang` built in) | synthesis of the control logic for its bench (`logic/synth.tcl`) and inside the flow |
| OpenROAD and OpenROAD-flow-scripts (`$FLOW_HOME`, platform sky130hd) | the control logic from RTL to GDS, with the platform's KLayout DRC (`logic/flow.tcl`) |
| OpenSTA (`sta`) | sign-off timing and the power estimate of the routed control logic, one corner a run (`logic/sta.tcl`) |
| gnuplot (Debian gnuplot-nox) | the datasheet plots, drawn by `scripts/plots.tcl`; CI installs it for the plot script's tests |

The last line of `signoff run` is its verdict, and only `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that everything that failed is on the pending
list. Both configurations end in `SIGNOFF PASS` today. The noise stretch row
is printed as missed, and stretch rows gate nothing.

## Where things are

| Path | Contents |
|---|---|
| `logic/` | the control logic (SPI slave, sequencer, top and its d_cosim wrapper), its bench in `logic/tb/`, the Yosys script, the ORFS configuration with its SDC in `logic/flow/`, and the bench, flow and OpenSTA scripts |
| `ip/` | one subcircuit a block: tia_cg, boost_ota, tia_core, ref_filter, mixer, lo_buffer, bias, emux (the electrode multiplexer), and the top level leaquad with its variant leaquad_el, whose EL the TIA benches drive |
| `benches/` | one ngspice deck a bench, the shared fixtures in `benches/fixtures/`, and the post scripts that turn waveforms into figures in `benches/post/` |
| `benches/blocks/` | block benches for design work and the corner crossings, with their own configurations, run by `make blocks` and `make crossings` and not by CI; and the control logic's d_cosim smoke deck `ctrl_cosim.sp` (`make logic-cosim`, which `make check` runs) |
| `benches/model/` | the mixer block benches that the model bench runs for the model's parameters (the TIA's come from `tia_ac` and `tia_noise`) |
| `benches/sweep/` | the transistor channel at 10 kHz and 100 kHz and the TIA's input range on the drawn leaves, run by `make sweep` and `make range` and not by CI |
| `benches/stimulus/` | the reader's side of a channel change in SystemVerilog around `leaquad_ctrl`, which the `channel_switch` bench runs in ngspice through d_cosim |
| `model/` | the real-number SystemVerilog model, its bench script, the sweep and the comparison with transistor points |
| `lib/measure.tcl` | whole-cycle averages, tones, settling, calibrated admittance (one and two resistors), loop gain and phase margin |
| `layout/` | one Magic Tcl script a drawn cell (tia_cg, boost_ota, and tia_core, which places them) and the drawing steps they share |
| `scripts/ymag.tcl` | \|Y\| and phase from V_X and V_Y readings |
| `scripts/layout_png.py` | the layout pictures in `doc/`, through KLayout |
| `scripts/plots.tcl` | the datasheet plots in `doc/plots/`, through gnuplot |
| `signoff/` | the locked limits, the channel's configuration, the drawn TIA core's configuration and the pending list |
| `tests/` | known-answer tests (`tests/run.tcl`), their inputs and the planted faults |
| `doc/` | the datasheet with its plots, the model's guide, design notes, the design review table, the layout guide with its pictures, and the measurement library's guide |

## Calibration and measurement

A reading averages V_X and V_Y over the last five whole LO cycles of a 20 µs
transient, as the reader's ADC does. The benches take one reading with the
excitation off (offset), one on the 10 kΩ calibration resistor on WE0 and one
on the load on WE5, each from a fresh operating point, with every cell on the
excitation and the unselected ones parked. With the offset subtracted,

|Y| = |V_load| / |V_cal| / 10 kΩ and φ = arg(V_load) − arg(V_cal),

which is the specification's |Y| = sqrt(V_X² + V_Y²)/(G·V_e) with the
conversion gain G taken from the calibration reading. LOQ leads LOI by 90°,
so V_Y follows +sin φ and a capacitive load reads a positive phase. The
settling count uses whole-cycle averages from the start of the excitation,
with the band at 0.5 % of the final sqrt(V_X² + V_Y²).

The two-resistor calibration adds a reading of 100 kΩ on WE1 and solves
1/(V_X + jV_Y) = a·Z + b for complex a and b, which removes the impedance in
series with the load as well as the gain (datasheet, Two-resistor
calibration).

Every bench prints its operating point (EL − VCM and both boost outputs) and
stops with an error when a loop is out of its window or when ngspice fell back
to a transient operating point.
