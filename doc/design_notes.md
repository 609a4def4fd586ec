# Design notes

Failures met while designing the channel, each with its cause and fix. Figures
are from the schematic with estimated wire loads, run by the bench named in
each entry. The benches in `benches/` run in CI; the block benches in
`benches/blocks/` run with `make blocks` (configuration
`benches/blocks/blocks.toml`), and their transient figures go through the
same tested measurement library as the channel benches. A figure that describes
a failure comes from an earlier version of the block in the same bench.

## TIA core and bias

**Boost loop sense.** M2 is an NMOS with its source at EL, so when EL rises M2
must carry less current and its gate must go down. Wiring EL to the OTA's
non-inverting input made the loop positive. EL now drives INN and VCM drives
INP, and `boost_loop` reads a positive loop gain at low frequency.

**PMOS threshold near 1 V.** pfet_01v8 shows |V_th| of about 1.0 V at L of
0.5 µm or more in these models. A PMOS input pair at VCM = 0.45 V put the OTA
tail source near 1.45 V, which left the tail about 0.2 V at ss and 1.7 V. The
pair now sits in its own well tied to TAIL (about 60 mV less V_SG), keeps
L = 0.5 µm (0.25 µm gave an OTA gain of only 22 and Z_in of 290 Ω), and the
PMOS master runs at about 0.12 V vdsat. The tail keeps 0.10 V beyond vdsat at
ss, 1.7 V, 0 °C.

**VCM following the resistor corner.** The first VCM, 10 µA into 45 kΩ, came
out at 0.50 V at ss with res high, where the OTA tail has the least room, and
at 0.41 V at ff, where M1 has the highest vdsat. VCM is now 0.53 of the voltage
of a degenerated M1-type diode. The divider ratio does not move with the
resistor corner, and VCM stays between 0.42 V and 0.47 V (`tia_op`).

**Systematic offset of the boost OTA.** With a plain mirror at V_GS of about
0.7 V and the output at the M2 gate (about 1.0 V), the two halves of the pair
saw drain voltages 0.27 V apart. EL settled 11 mV below VCM, and the 1.1 µA
that this pushed through the 10 kΩ electrode moved TIA_OUT 80 mV off REF_RAW.
The mirror now has 18 kΩ of degeneration, which lifts MIR to the gate voltage,
and the systematic offset is under 0.7 mV at every corner (`ota_offset`).

**Input impedance and the Cgd of M2.** With M2 at W = 80 µm, Z_in at 1 MHz was
206 Ω at ss and 85 °C against about 125 Ω predicted from the open loop. TIA_OUT
swings several hundred times more than EL, and M2's Cgd couples that swing onto
the boost output, so the boost gain at 1 MHz fell from 30 to 18 with the loop
closed. Narrowing M2 to 28 µm brought Z_in to 146 Ω worst case (`tia_ac`,
ss_1v70_0C at 85 °C). gm2 is now 0.39 mS at 85 °C, just below the 0.4 mS of the
plan.

**Phase margin with the cartridge removed.** Holding Z_in at 150 Ω puts the
loop crossover close to the EL pole (about 24 MHz with 2 pF alone at EL). A
14 kΩ resistor in series with the 0.48 pF compensation capacitor places a zero
near that pole. The crossover is 26 to 40 MHz, above the 18 MHz of the plan,
with at least 64° of phase margin in all three loops (`boost_loop`).

**Noise above 3 pA/√Hz.** The first noise runs gave 3.3 to 3.5 pA/√Hz at
1 MHz. The long M1 showed about twice the textbook channel noise, the small
OTA mirror devices had strong flicker noise at 1 MHz, and the 300 kΩ filters
on NB_SINK and PB_SRC added about 0.6 pA/√Hz each. M1 is now wider with 7.5 kΩ
of degeneration (and its bias diode copies that), the OTA mirror is
degenerated, and the two gate-line filters are 1 MΩ. The result is 2.5 to
3.0 pA/√Hz (`tia_noise`, all corners at 0, 27 and 85 °C). The 2 pA/√Hz stretch
row stays out of reach with this topology, because the PMOS source at TIA_OUT
(about 1.5 pA/√Hz) and the boost pair (about 1.3 pA/√Hz) remain.

**Compression at ff.** The TIA showed 0.13 dB between 0.3 µA and 3 µA peak at
ff. With an ideal current source in place of the PMOS source it fell to
0.017 dB, so the PMOS source was nearing triode at the positive peak (0.23 V
across it). Lowering the master vdsat to about 0.12 V brought the TIA to
0.08 dB and the whole channel to 0.087 dB at ff_1v90_85C (`tia_compression`,
`channel_compression`).

## Mixer

**Input pair out of saturation at ff, 1.9 V, 85 °C.** The first switching quad
was W = 8 µm (nf = 2, L = 0.15 µm). With INP at VCM + 0.33 V (INN 40 mV high
plus the full 0.29 V difference) the input device kept only 34 mV of
vds − vdsat. The conducting quad device sets DP one V_GS below VDD, about
0.55 V with body effect, while INP comes within 0.11 V of VDD. We doubled the
quad to W = 16 µm (nf = 4), which lowers its V_GS by about 30 mV in weak
inversion and leaves 68 mV of margin at that corner (`mixer_op`, whose DC sweep holds
LOP high).

**Load drop over 0.35 V at the ff, res-high crossing.** With 26.5 kΩ loads the
ff, 1.9 V, 85 °C case with res and cap high dropped 0.362 V on OUTN with a
0.21 V in-phase input, because res_high_po is about 16 % high there and the
signal adds (2/π)·i·R_L on one side. The loads were shortened to 24 kΩ and the
low-pass went from 20 to 22 MIM units to hold τ near 2 µs. The drop is now
0.328 V there (`mixer_lin` at the ff_1v90_85C_rhigh crossing), and the
conversion gain at typical fell from 0.406 to 0.368.

**Input pair in triode at the LO crossings.** With the LO pins wired straight to
the quad, both gates sat near VDD/2 at each crossing and DP and DN fell onto
the tail nodes. The Q mixer crosses where the in-phase input peaks, so this
happened at full signal. In `mixer_lo` (calibration input with the 40 mV shift
either way, 20 ns LO edges) the least vds − vdsat of the input pair over an LO
cycle was −355 mV at ss_1v70_0C and −480 mV at ff_1v90_85C. The kickback
moved EL by 0.64 to 0.72 mV peak-to-peak with the excitation off and 5 ns
edges, and by 1.1 to 1.3 mV with 20 ns edges (`channel_admittance` and
`channel_slow_edges` at the three corners). Each quad now takes its gates from
its own lo_buffer (below). The least vds − vdsat is +184 mV at ss_1v70_0C and
+131 mV at ff_1v90_85C, against +144 mV at ff where the I mixer sees the input
peak with its LO steady, and EL moves by 19 to 27 µV peak-to-peak with either
edge time.

## LO buffer

lo_buffer squares one LO pair with two inverters on each pin and drives the
quad from a cross-coupled NAND pair. A gate line rises as soon as its LO input
allows and falls only after the other gate line has come up, so one quad gate
is always near VDD. `mixer_lo` prints how far the higher gate drops below VDD
over an LO cycle: 25 mV at ss_1v70_0C and 31 mV at ff_1v90_85C. Both gates are
high for a short time at each transfer, the same in I and Q, and calibration
removes it. `channel_tt` reads 169.6 µA for the whole channel at tt_1v80_27C,
against 169 µA without the buffers.

**Gate falls too fast.** The first buffer had strong drivers (4 µm PMOS,
2 µm NMOS) and took its feedback straight off the gate lines. The falling
gate left while the rising one was still 0.17 V short of VDD, and `mixer_lo`
read 78 mV at ff_1v90_85C. A longer feedback delay made it worse (32 mV),
because a 60 ps fall pulls DP down through the quad's gate overlap capacitance
faster than the other quad device can follow, and that device can only pull DP
up against the 10 µA tail. The pull-down of each gate line is now starved by a
long NMOS, which stretches the fall to a few ns, while the rise stays fast.

**Kicks from the fall limiter.** A long NMOS used as the pull-down itself
coupled the driver edge through its gate-drain capacitance and pushed the gate
line 0.14 V below ground. Placed between the gate line and a short switch, the
limiter's channel charge lifted the line 0.25 V above VDD each time the switch
closed. The limiter now sits between the switch and VSS with its gate on VDD,
so its channel never forms or collapses.

## Measurements

**Calibrated phase under an I/Q swap.** Exchanging V_X and V_Y in every reading
does not give 90° − φ. The calibration angle swaps as well, so the calibrated
phase only changes sign, the same as negating V_Y. The 90° − φ relation holds
for the load reading alone against a calibration on the X axis, and the |Y|
script's tests cover both cases.

**Octal numbers in readings.** Tcl's `expr` reads `010000` as octal 4096, so a
hand-written `calibration_ohm 010000` would have given a wrong |Y| without an
error. Numbers from files now go through `measure::parse_number`, which takes
decimal forms only.

**NaN passes `string is double`.** ngspice prints `nan` after a failed point,
and Tcl accepts it as a double. `measure::is_number` rejects any value that is
not finite.

**Settling against the final window.** The final value of the settling count
is the mean of the last five averages, so it follows the tail of the record,
and a record that drifts by less than the band per cycle looks settled. The
channel benches run 30 to 40 LO cycles against a settling of about 12, and
the count fails when the settled point lies inside the final window.

**Tian probe placement.** Voltage injection alone read a loop gain of 101
against the true 50 on the two-pole test loop, because the break is loaded on
both sides. With the shunt current injected at the return node, Tian's two runs
give 1/(1 + T) = 1 + V(A)@1 − I(Vtian)@2, which reads 50.0 and a phase margin
within 0.1° of the closed form.

## Benches

**Gate edges stepped over.** With the buffer in, `channel_slow_edges` at
tt_1v80_27C read 0.63 % of |Y| error against 0.93 % with 5 ns edges, under the
default truncation tolerance and the 4 ns step limit. A 20 ns LO ramp has no
breakpoint where the buffer switches, and ngspice stepped across the gate edges
of a few hundred ps. With a 0.5 ns step limit both edge times read 0.92 %, and
with trtol = 1, now set in the channel harness, they read 0.96 % and 0.97 % in
about half that run time. `mixer_lo` needs the same option to see the dip of
the quad source, and then agrees within 0.5 mV with a run at a 0.1 ns step
limit.

**ngspice `source` replaces the circuit.** Sharing the operating-point proof as
a control file read by `source` loaded that file as a new, empty circuit, and
the AC analysis after it ran on nothing. The shared control lines are now
pulled in with `.include` inside `.control`, which ngspice expands in place.

**Comparisons in control lines.** `<` and `>` in a `.control` `let` line are
taken as file redirection, so the benches compare with `lt` and `gt`.

**`meas` does not work on a noise plot.** `tia_noise` first read the 1 MHz
point with `meas noise`, which ngspice refuses. The bench now runs a
one-point noise analysis at 1 MHz and reads `inoise_spectrum` directly.

**File names from control variables.** `wrdata $reading.txt` read the variable
`reading.txt`, so every reading failed. The variable now holds the whole file
name.
