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
clone of this tree). In every bench the drawn TIA core (tia_core, with its
leaves tia_cg and boost_ota, main and replica) and the drawn bias block are
simulated from their extracted layout, capacitance only (Magic's
extraction, with the fingers that sit on the same nets at the same size
written once, with `m` and `mult`, by `scripts/merge_parallel.tcl`), while the
multiplexer, reference filter, LO buffers and mixers stay schematic with
estimated wire loads. signoff therefore reports each row as "met on the
schematic", because not every block is drawn. A row with temperatures runs at
0, 27 and 85 °C at each corner, and the worst figure names where it was
found. Corners are tt_1v80_27C, ss_1v70_0C (res and cap high) and ff_1v90_85C
(res and cap low). Every row of the specification is met, and what is not
met stands in `signoff/pending`. The last CI run (f86451a) ended in SIGNOFF
OPEN for leaquad, whose one failed item is on the pending list, and SIGNOFF
PASS for tia_core, within its CPU budget (below).

Every bench runs the shipped top `leaquad` as a reading uses it. Each WE pin
carries 2 pF of cartridge wiring and the kit's one-diode analog pad, whose two
ESD diodes sit on VDD and VSS at their drawn size. The TIA benches drive WE0
with WE0 selected, so their figures include the force and sense switches and
the pad, and nothing of the bench touches EL. The channel benches read the
calibration resistor on WE0 and the load on WE5, with every other cell on the
excitation and parked.

| Row | Bench | Limit | Typical | Worst | Where |
|---|---|---|---|---|---|
| Transimpedance at 1 MHz, into WE0 | tia_ac | ≥ 94 dBΩ | 97.1 dBΩ | 95.7 dBΩ | ff, 0 °C |
| −3 dB bandwidth | tia_ac | ≥ 5 MHz | 18.9 MHz | 15.1 MHz | ss, 85 °C |
| Input impedance at 1 MHz, at WE0 | tia_ac | ≤ 300 Ω | 131 Ω | 193 Ω | ss, 85 °C |
| Input noise at 1 MHz (.noise), source on WE0 | tia_noise | ≤ 4 pA/√Hz | 2.68 pA/√Hz | 3.02 pA/√Hz | ff, 85 °C |
| TIA compression at 3 µA | tia_compression | ≤ 1 dB | 0.049 dB | 0.089 dB | ff, 85 °C |
| Boost-loop phase margin, worst of WE0 with the electrode, WE0 with the cartridge removed, the gap state and the replica | boost_loop | ≥ 55° | 64.5° | 59.1° | ff, 85 °C |
| Start-up | startup | start_ok = 1 | 1 | 1 | every point |
| \|Y\| error, 10 kΩ + 22 pF | channel_admittance | ≤ 3 % | 1.11 % | 1.26 % | ff |
| Phase error, 10 kΩ + 22 pF | channel_admittance | ≤ 2° | 0.086° | 0.119° | ff |
| \|Y\| error, 8 mismatch samples | channel_admittance | ≤ 3 % | | 1.34 % | sample 3 |
| Phase error, 8 mismatch samples | channel_admittance | ≤ 2° | | 0.34° | sample 6 |
| Settling of V_X, V_Y (Randles cell) | channel_tt | ≤ 100 cycles | 11 cycles | | typical only |
| \|Y\| error, Randles cell | channel_tt | ≤ 3 % | 0.079 % | | typical only |
| Phase error, Randles cell | channel_tt | ≤ 2° | 0.022° | | typical only |
| Supply current (VDD pin, with the reader's IBIAS) | channel_tt | ≤ 300 µA | 174 µA | | typical only |
| \|Y\| of the model against the transistors | model | ≤ 2 % | 0.095 % | 0.16 % | ff |

Rows of the project's own, from the design reviews:

| Row | Bench | Limit | Typical | Worst | Where |
|---|---|---|---|---|---|
| Channel compression through the mixers (4 ns step limit) | channel_compression | ≤ 0.1 dB | 0.058 dB | 0.091 dB | ff |
| Channel compression, 4 mismatch samples | channel_compression_mismatch | ≤ 0.1 dB | | 0.062 dB | sample 3 |
| VDD ripple at f_LO, referred to the input, pad diodes in | supply_ripple | ≤ 1 nA/mV | 0.74 nA/mV | 0.78 nA/mV | ff, 0 °C |
| VDD ripple at 3 f_LO, weighted by 1/3 | supply_ripple | ≤ 1 nA/mV | 0.56 nA/mV | 0.60 nA/mV | ss, 0 °C |
| \|Y\| error, 10 kΩ + 22 pF, 20 ns LO edges | channel_slow_edges | ≤ 3 % | 0.98 % | 1.18 % | ff |
| Phase error, 10 kΩ + 22 pF, 20 ns LO edges | channel_slow_edges | ≤ 2° | 0.044° | 0.148° | ff |
| Conversion gain G, read by the model | model_gain | 18 to 36 kV/A | 26.1 kV/A | 22.2 and 30.0 kV/A | ff and ss |
| G of the model against the transistors | model | ≤ 2 % | 0.81 % | 1.13 % | ff |

Rows of the multiplexer and the control logic:

| Row | Bench | Limit | Typical | Worst | Where |
|---|---|---|---|---|---|
| Input impedance at 1 MHz at the selected WE pin | we_ac | ≤ 300 Ω | 131 Ω | 193 Ω | ss, 85 °C |
| Current into EL from seven parked 10 kΩ cells at 30 mV, 1 MHz | we_ac | ≤ 100 pA | 26.3 pA | 46.8 pA | ff, 85 °C |
| Boost-loop phase margin through WE0 on the kit's pad, cartridge removed | boost_loop | ≥ 55° | 64.5° | 59.1° | ff, 85 °C |
| Supply current, every corner | channel_admittance | ≤ 300 µA | 174 µA | 177 µA | ff |
| Force-path R_on, WE0 to EL | emux_ron | ≤ 100 Ω | 56.5 Ω | 89.3 Ω | ss, 85 °C |
| VPARK buffer phase margin | vpark_loop | ≥ 60° | 103.7° | 101.9° | ss, 0 °C |
| VPARK within 10 mV of VCM over the last 10 µs after the supply ramp | startup | 1 | 1 | 1 | every point |
| Settling after an SPI write from 10 kΩ + 22 pF on WE5 to the Randles cell on WE2, C_DL started 10 mV off its parked level (logic in d_cosim) | channel_switch | ≤ 100 cycles | 15 cycles | 19 cycles | ff |
| 33 kΩ, 330 kΩ and 1 MΩ at 30 mV, two-resistor calibration, \|Y\| | channel_resistors | ≤ 0.5 % | 0.13 % | 0.19 % | ff |
| The same, phase | channel_resistors | ≤ 0.3° | 0.015° | 0.13° | ss |
| Logic bench failures, RTL and sky130hd netlist | logic_bench | 0 | 0 and 0 of 1718 checks | | one run |
| Setup slack, ss_n40C_1v60, 5 % derate, worst group (SCLK at 10 MHz; CLK at 32 MHz 22.8 ns) | logic_flow | ≥ 0 ns | 8.585 ns | | one run |
| Hold slack, ff_n40C_1v95, 5 % derate, CLK group | logic_flow | ≥ 0 ns | 0.1084 ns | | one run |
| Routing and DRC violations | logic_flow | 0 | 0 and 0 | | one run |

Rows of the low gain range (RANGE = 1), read at 10 mV:

| Row | Bench | Limit | Typical | Worst | Where |
|---|---|---|---|---|---|
| Transimpedance at 1 MHz, into WE0 | tia_ac_low | 74 to 80 dBΩ | 77.4 dBΩ | 76.0 and 78.8 dBΩ | ff, 0 °C and ss, 85 °C |
| Input impedance at 1 MHz, at WE0 | tia_ac_low | ≤ 300 Ω | 64.4 Ω | 94.3 Ω | ss, 85 °C |
| Boost-loop phase margin, every state, at 1.7, 1.8 and 1.9 V | boost_loop_low | ≥ 55° | 67.4° | 63.0° | ss, 1.9 V, 0 °C |
| TIA compression at 10 µA against 1 µA | tia_range_low | ≤ 0.1 dB | −0.0002 dB | −0.0002 dB | every corner |
| 1 dB input range | tia_range_low | ≥ 20 µA | 54.5 µA | 54.1 µA | ff |
| Channel compression, 10 µA against 1 µA on 1 kΩ | channel_low | ≤ 0.1 dB | 0.0048 dB | 0.0052 dB | ss |
| \|Y\| and phase error, 1 kΩ + 220 pF, calibrated on 1 kΩ and 3.3 kΩ | channel_low | ≤ 3 %, ≤ 2° | 0.083 %, 0.038° | 0.086 %, 0.046° | ss, ss |
| \|Y\| and phase error, 1.5, 4.7 and 10 kΩ | channel_low | ≤ 0.5 %, ≤ 0.3° | 0.008 %, 0.040° | 0.011 %, 0.065° | ss |
| Supply current | channel_low | ≤ 300 µA | 205 µA | 207 µA | ff |
| Settling after an SPI write of RANGE = 1 (logic in d_cosim) | channel_switch | ≤ 100 cycles | 16 cycles | 20 cycles | ss (one run of each corner outside CI; CI runs tt only) |

The setup row of `signoff/leaquad.toml` holds the worst of the groups, which
is the SCLK group (SDO against the master's SCLK edge).

Stretch rows, which gate nothing:

| Row | Bench | Limit | Figure |
|---|---|---|---|
| V_X offset, mean ± 3σ over 20 samples | channel_offset | ±10 mV | −1.74 mV to 2.03 mV |
| V_Y offset, mean ± 3σ over 20 samples | channel_offset | ±10 mV | −1.40 mV to 1.34 mV |
| Input noise | tia_noise | ≤ 2 pA/√Hz | 3.02 pA/√Hz at ff, 85 °C, unmet |

With the specification's one-resistor calibration the same resistive loads
read 0.95 % to 2.2 % high and 0.36° to 0.71° off, because the impedance in series with
the calibration resistor (the source and the input impedance at the pin) is
not removed (`channel_resistors`, every corner). The control logic,
`leaquad_ctrl` in `logic/`, has 263 cells, 67 of them flip-flops, and 105 tap
cells on a 100.0 µm square die (`logic_flow`).

The TIA core is drawn as one cell, tia_core, with its leaves tia_cg and
boost_ota inside, and the bias block is drawn as a cell of its own. Both pass
DRC and LVS in `signoff/tia_core.toml`, whose own row holds the input
impedance of the drawn core at EL, with no pin selected, at 188 Ω at worst
(ss, 85 °C). DRC runs the kit's KLayout deck and Magic's drc(full) style. It
does not run antenna rules, nor density rules, which signoff checks only on
cells marked `density = true` (neither cell is). The areas are 31800 µm²
(tia_core), of which the leaves are 4155 µm² (tia_cg, with the low range) and
4170 µm² (boost_ota), and 27394 µm² (bias, most of it the 25 pF of MIMs). The
layout, the wiring capacitance of the nets that matter and the schematic
against extracted figures are in `doc/layout.md`. The eight corner crossings
of supply, temperature and passives (`make crossings`) are in
`doc/design_notes.md`; they were run before the multiplexer, as was
`make range`.

Drawing the core cost the supply-ripple row margin (0.54 to 0.78 nA/mV at
worst), because PB_SRC's wiring to VSS pulls the PMOS sources' gate line off
VDD, and cost the bandwidth about 2 MHz. The low range lowered the TIA's
compression margin through the switch in the PMOS source's drain, which R_L,
now 74.5 kΩ, gives back (design notes, Low gain range).

With the present bench settings, halving the step limit moved each of these
by less than a tenth of its margin, at the corner named: channel_admittance
(ff), channel_slow_edges (ff, by 0.11 % and 0.10° against 0.18 % and 0.19°),
channel_tt, channel_low and channel_resistors (ss), channel_resistors (ff),
channel_compression (ff), one sample of channel_compression_mismatch,
tia_compression and tia_range_low (ff), and startup (ss and ff); the
resistor, compression and mismatch-sample runs were made on the extraction
before its parallel fingers were merged. The halved run was not made for channel_switch, channel_offset or the model's figures
under these settings (design notes, Converged figures). The channel decks
built on `benches/common/channel.sp`, channel_switch and the two TIA
transients run with KLU, compared against Sparse at one corner each.

The datasheet, `doc/datasheet.md`, gives every figure with its conditions and
source, the pins and the SPI register, the input range, the gain ranges, both
calibrations with worked examples, the sweep of both Randles states from
10 kHz to 1 MHz with its dynamic range, and the curves. The real-number model
and its bench are described in `doc/model.md`.

`signoff/pending`, which CI prints, holds the noise stretch row, unmet at
3.02 pA/√Hz on the drawn core (the design notes record four attempts; the
fourth meets the row on the schematic and is not in the design yet), the
range change at ss and ff (run at typical in CI for its CPU time), and one
row under a key of its own for each part of the plan that is not built yet:
the quieter input stage in the drawn core, the on-chip LO and excitation,
power-down, the supply in the mode that draws most, and the rest of the
channel drawn.

## Using it

```
make              # channel_admittance at typical: prints its figures (a list, not a verdict)
make check        # the test command: measurement tests, the layout, then signoff run on each configuration
make layout       # the drawn TIA core, its leaves and the bias block into build/gds/ (Magic), and their extracted netlists with parallel fingers merged into build/merged/
make gds          # the drawn cells alone, without the extracted netlists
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

CPU time depends on the machine. The last CI run, of f86451a on a fresh clone
with an empty HOME, ran alone on an 8-core machine and took 2216 s of wall
time and 195 CPU-minutes (of which the benches' runs were 176.9) against the
budget of 200. The run before the present bench settings, of 7bef834 on the
same machine, took 518 CPU-minutes, and channel_switch ran past its
30-minute time-out at tt and ff there. Three changes to how the channel
benches simulate, none to what they read, brought it down: breakpoints at
the LO's mid-edges in place of trtol = 1 (with a 16 ns step limit, 4 ns for
`channel_compression`, and the default reltol for `channel_resistors`), the
extracted core and bias with their parallel fingers written once, and KLU and
a 20 ns d_cosim output delay in `channel_switch` (design notes, Converged
figures). The margin to the budget is 5 CPU-minutes on this machine, so a
slower one may still exceed it. The channel transients are most of it:

| Bench | Runs | CPU-minutes, 7bef834 | CPU-minutes, f86451a |
|---|---|---|---|
| channel_switch (the range change at typical) | 3 | 29.0 at ss; tt and ff stopped at 30 minutes each | 40.3 |
| channel_admittance | 11 | 72.0 | 16.9 |
| channel_resistors | 3 | 68.0 | 12.9 |
| startup | 9 | 18.9 | 13.1 |
| channel_low | 3 | 48.9 | 14.4 |
| model | 3 | 30.3 | 9.8 |
| channel_compression | 3 | 39.9 | 9.2 |
| channel_offset | 20 | 29.2 | 8.6 |
| channel_compression_mismatch | 4 | 27.6 | 7.5 |
| channel_slow_edges | 3 | 26.5 | 5.3 |
| channel_tt | 1 | 12.3 | 3.2 |
| logic_flow | 1 | 6.7 | 5.6 |
| boost_loop and boost_loop_low | 36 | 18.8 | 14.1 |
| tia_compression and tia_range_low | 12 | 28.6 | 5.2 |
| every other bench, core_zin included | 76 | 18.1 | 10.8 |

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
