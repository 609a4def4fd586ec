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
ss_1v70_0C at 85 °C). gm2 is now 0.39 mS at 85 °C, just below the 0.4 mS that
the input-impedance budget asked for.

**Phase margin with the cartridge removed.** Holding Z_in at 150 Ω puts the
loop crossover close to the EL pole (about 24 MHz with 2 pF alone at EL). A
14 kΩ resistor in series with the 0.48 pF compensation capacitor places a zero
near that pole. The crossover is 26 to 40 MHz, above the 18 MHz first budgeted,
with at least 64° of phase margin in all three loops (`boost_loop`). The pad
capacitance below moved this zero again.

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

**Pad and ESD capacitance at EL.** A pad with its ESD diodes adds about 2 pF at
EL beyond the 2 pF of wiring. With the cartridge removed and 2 pF added, the
first-cut compensation (14.3 kΩ, 0.48 pF) kept only 56.4° at ff_1v90_85C and
85 °C (`boost_loop`, schematic), too little to absorb the drawn core. The EL
pole falls to about 17 MHz there, while the mirror and M2 gate poles already
take 25° to 30° near the crossover. The OTA gain at 1 MHz sets Z_in, so the
capacitor could only grow a little. The zero was swept with `boost_loop` at
ff_1v90_85C and `tia_ac` at ss_1v70_0C, both schematic:

| RZ | CC | pad loop, ff at 85 °C | other loops, worst at ff | Z_in, ss at 85 °C |
|---|---|---|---|---|
| 14.3 kΩ | 0.48 pF | 56.4° | 66.1° | 148 Ω |
| 12.0 kΩ | 0.60 pF | 58.5° | 70.4° | 166 Ω |
| 14.3 kΩ | 0.60 pF | 61.4° | 70.8° | 167 Ω |
| 16.9 kΩ | 0.60 pF | 63.7° | 68.8° | 167 Ω |
| 19.9 kΩ | 0.60 pF | 65.5° | 65.1° | 168 Ω |
| 14.3 kΩ | 0.72 pF | 66.4° | 76.9° (85 °C only) | 189 Ω |

A shorter RZ lost phase at every capacitor, because it moves the zero above the
EL pole. The design now has 16.9 kΩ with 0.6 pF (zero near 16 MHz), which
balances the pad loop against the replica loop and costs about 20 Ω of Z_in.
At the three corners the pad loop keeps at least 63.7° and the other loops 68.5°.

**Supply ripple at f_LO.** With the reference filter's capacitor to VSS, REF
stood still while TIA_OUT followed VDD through R_L and the PMOS source, and
1 mV of ripple at 1 MHz read as 15.4 nA at the input (`supply_ripple`,
tt_1v80_27C, schematic). Returning the capacitor to VDD brought it to
1.06 nA/mV. The rest was a gain mismatch: TIA_OUT followed VDD with a gain of
1.045 and REF with 0.991. PB_SRC missed VDD by 0.3 %, because its 1 MΩ filter
resistor and the 20 fF run to the TIA load it towards VSS, and the PMOS source
turned that into current. The filters now sit beside the TIA core, the long run
is on the low-impedance PB side, and the gate-line and reference-filter
resistors lie over an n-well on VDD. That gives 0.67 nA/mV at typical and
0.73 nA/mV at ss_1v70_0C, 85 °C. What remains is TIA_OUT's capacitance to VSS
(about 105 fF). R_L over VDD would take another 0.15 nA/mV, which we keep in
reserve for the drawn leaf.

**Unit fingers.** The PMOS source was 8.1 units of the master's 10 µm finger.
It is now 8 units (13.3 µA), so R_L carries 6.6 µA. M1 is 4 units of the bias
diode's 9 µm finger, and every resistor in the drawn leaves and the bias diodes
is 1.41 µm wide, a width that Magic's generators draw. The eight source fingers
add drain capacitance at TIA_OUT, and the bandwidth at typical fell from 25.5
to 23.0 MHz (`tia_ac`, schematic).

**Input range.** The design review put the 1 dB compression point of the TIA
near 6.4 µA peak. The `tia_range` block bench measures it on the fundamental
of TIA_OUT − REF at 1 MHz, with six levels from 3 µA to 12 µA against 0.3 µA,
and interpolates between the two levels that bracket 1 dB. On the schematic of
the first cut it gave 7.70 µA at tt_1v80_27C, 8.11 µA at ss_1v70_0C and
7.09 µA at ff_1v90_85C. Run again on the present design for the datasheet, it
gives 7.30, 7.65 and 6.78 µA, so the input range is set by the fast corner. The bench holds the
LO, as `tia_compression` does, and runs each corner at its own temperature
only.

## Mixer

**Input pair out of saturation at ff, 1.9 V, 85 °C.** The first switching quad
was W = 8 µm (nf = 2, L = 0.15 µm). With INP at VCM + 0.33 V (INN 40 mV high
plus the full 0.29 V difference) the input device kept only 34 mV of
vds − vdsat. The conducting quad device sets DP one V_GS below VDD, about
0.55 V with body effect, while INP comes within 0.11 V of VDD. The quad was
doubled to W = 16 µm (nf = 4), which lowers its V_GS by about 30 mV in weak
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

**Offset without mismatch.** Without mismatch the two halves of the mixer are
identical, and `mixer_offset` printed about 1e-11 mV at every corner. It now
runs on mismatch samples at tt_1v80_27C (schematic). Over 20 samples the offset
has a mean of −0.37 mV and a sigma of 0.47 mV. A run of 100 samples gave
−0.065 mV and 0.55 mV, so the mean of the 20 is within their spread of zero.

## Electrode multiplexer

emux connects one of eight WE pins to the TIA. Each pin has a force path to
EL, a sense path to SENSE (the boost OTA's inverting input) and a 1 MΩ park
path to VPARK. Both series paths are T-switches: two NMOS switches with a
shunt at the middle that closes while the pin is parked. The shunts sit on
VSHUNT, which is VPARK behind 1 MΩ and 5 pF, and VPARK is VCM copied by a
five-transistor OTA in unity gain that runs on one 1.7 µA copy of the bias
block's PMOS master and is compensated by its 10 pF load. The series gates are
driven from VGATE, VDD behind 500 kΩ and 5 pF (their n-wells on VDD), and each pin's shunts are driven
by NOR(SW, gate), so they close only after the series switches have opened.

| Port | Use |
|---|---|
| WE0 to WE7 | electrode pins |
| EL | TIA input, force paths |
| SENSE | boost OTA inverting input, sense paths |
| VCM | reference for VPARK, gate load only |
| SW0 to SW7 | select of each pin, high closes its force and sense paths; with all low the tie switch closes SENSE to EL |
| PB | bias block's PMOS master gate |

The figures below are from the schematic with estimated wire loads, block
benches `emux_ron`, `emux_cap`, `emux_leak`, `emux_park` and `vpark_loop`
(`benches/blocks/blocks.toml`, `--schematic`). ss_1v70_85C is the crossing of
the slow corner with 85 °C, added to the configuration for R_on.

| Figure | tt_1v80_27C | ss_1v70_0C | ff_1v90_85C | ss_1v70_85C |
|---|---|---|---|---|
| Force path R_on (Ω) | 56.6 | 75.6 | 58.7 | 89.3 |
| Sense path R_on (Ω) | 591 | 795 | 565 | 928 |
| C at EL, SENSE, pin selected (pF) | 0.427, 0.071 | 0.451, 0.074 | 0.399, 0.068 | 0.455, 0.075 |
| C at EL, SENSE, none selected (pF) | 0.227, 0.052 | 0.238, 0.054 | 0.215, 0.050 | 0.241, 0.055 |
| DC leakage into EL, SENSE (pA) | 7.3, 5.0 | 7.5, 5.2 | 79, 25 | 80, 26 |
| Current into EL at 1 MHz, seven parked cells (pA) | 13.4 | 9.4 | 22.6 | 10.1 |
| VPARK − VCM, DC (mV) | 2.7 | 2.7 | 4.6 | 2.2 |
| VPARK, VSHUNT at 1 MHz (µV) | 2986, 27 | 2477, 24 | 3656, 52 | 2386, 26 |
| VPARK loop phase margin, cells / removed (°) | 134 / 129 | 127 / 125 | 148 / 133 | 131 / 127 |
| VPARK loop crossover, cells / removed (kHz) | 143 / 117 | 151 / 130 | 102 / 79 | 124 / 102 |
| Buffer current (µA) | 1.66 | 1.64 | 1.67 | 1.65 |
| Start-up, VPARK − VCM after 200 µs (mV) | 4.0 | 3.9 | 7.5 | 3.2 |

`emux_cap` drives EL and SENSE together at 1 MHz, as the boost loop holds both
at the pin, with the parked pins at VCM and the selected pin floating. With
none selected only the off switches and wiring are left, 0.28 to 0.30 pF for
EL and SENSE together. The selected pin's own path adds about 0.22 pF, which
makes 0.53 pF together at ss. The leakage does not move between the parked
pins at +30 mV and at −30 mV, since the shunts hold the middle of every off
path at VSHUNT, so it is the junction leakage of EL and SENSE themselves. The
DC offset of VPARK is the mirror's systematic offset, because its diode sits
about 0.2 V above VPARK; in the start-up run the eight pins carry no cells, so
the offset is the larger open-cartridge one.

**R_on at the slow, hot crossing.** The first force switches were W = 32 µm
(nf = 4, L = 0.15 µm) each. The path read 94.8 Ω at ss_1v70_0C and 112 Ω at
ss_1v70_85C (`emux_ron`), where mobility is lowest and the switch source sits
at VCM with body effect. Both switches are now W = 40 µm, which gives 89.3 Ω
there.

**VPARK ripple onto VCM.** In the first `emux_park` run the current into EL
was 91.8 pA at tt. VPARK carries about 3 mV at 1 MHz, the park resistors'
0.2 µA into 10 pF. The buffer's tail follows it, and the pair's Cgs carried
3.1 µV onto VCM, which EL follows through the TIA and which drives the
selected pin's 4 pF of pad and wiring. VCM now reaches the pair through 1 MΩ
and 1 pF, VCM carries 0.27 to 0.90 µV, and the current into EL is 9.4 to
22.6 pA. It is still mostly the remaining VCM ripple on the selected pin.

**Drain-source coupling of off switches.** The kit's models give an off
switch almost no drain-source capacitance, so a plain off switch would look
clean in simulation. We add 0.05 fF per µm of width across each series
switch, an estimate of the metal1 strips that face each other across every
finger (2 fF for a force switch). Through that, a parked pin couples into the
middle node, the shunt holds it at VSHUNT, and VSHUNT carries 24 to 52 µV at
1 MHz against 2.4 to 3.7 mV on VPARK.

**Supply ripple through the gates.** An on series switch has about 90 fF of
gate-channel capacitance between its gate and the signal path. With the gate on
VDD that would put about 0.6 nA/mV of supply ripple at 1 MHz into EL (hand
figure), next to the 0.67 to 0.72 nA/mV that the channel already takes from
its 1 nA/mV row. The series gates are therefore driven from VGATE, whose
64 kHz corner cuts this by about 16 (hand figure). Leakage of the gate
drivers takes VGATE 86 mV below VDD at ff_1v90_85C, which costs nothing in
R_on at that corner.

`supply_ripple` and `boost_loop` now run with the multiplexer in the channel
and WE0 selected, so the sense path's 0.93 kΩ ahead of the boost OTA's input
and the selected pin's capacitance are inside both (see "Rows through the WE
pin" below).

## Multiplexer in the channel

The channel's top level, `leaquad`, has the eight WE pins and the select lines
SW0 to SW7 in place of EL. EL is an inner node. `leaquad_el` is the same
channel with EL brought out, which only the drawn core's own bench
(`core_zin`) drives, with no pin selected so that TIE is closed. The TIA
benches drive WE0 of `leaquad`, as described under "Rows through the WE pin".
Every channel bench puts its loads on WE pins (10 kΩ on WE0, 10 kΩ + 22 pF on
WE5, the Randles cell on WE2 and WE3), each pin with 2 pF of cartridge wiring
and 2 pF of pad, and all loads stay on the excitation while parked.

**Pad at EL behind the multiplexer.** The first harness kept a 2 pF pad on EL
as well, as if EL were still bonded. The loop through WE0 with the cartridge
removed then had 52.4° at ff_1v90_85C, 85 °C (`boost_loop`, project row
`boost_phase_margin_we_pad`, 55°), because EL carried 2 pF directly and the
pin's 4 pF through the force switch. EL is not a pin of the channel any more,
so the pad went, and the same loop has 58.5° there (`signoff sim ... boost_loop
--corner ff_1v90_85C`, extracted TIA leaves, schematic multiplexer).

**Simulation time.** The multiplexer adds 130 transistors to the
channel's 213 (the drawn leaves as extracted), and a 6 µs stretch of a channel reading took 33.7 s
against 19.0 s before, with about the same 4000 time points (`rusage`). To hold CI's
time, a reading's transient is now 20 µs instead of 30 µs (30 µs in
`channel_tt`, 40 µs before), and `startup` runs for 50 µs instead of 80 µs,
with its window at 40 to 50 µs. The average of the
last five LO cycles then starts 15 µs, about 7.5 output time constants, after
the fresh operating point. Channel compression at ff_1v90_85C read 0.09649 dB
with 30 µs and 0.09563 dB with 20 µs (`channel_compression`, both runs on the
same tree), against the 0.1 dB row.

**Open pin and parked electrode.** WE0 selected with nothing on it but its
wiring and pad is the `we_ac` bench (input impedance 136 Ω at ff_1v90_85C,
85 °C) and the loop above, and the channel holds it within 0.56 mV of VCM
(op_we_mv at every point of `we_ac` in CI). A parked pin sits at VPARK through 1 MΩ, so a
parked electrode whose double layer blocks DC rests 2.2 to 4.6 mV above VCM
(`emux_park`, VPARK − VCM). When it is selected, that step charges C_DL through
R_B, which takes about 10 µs for 1 nF and 10 kΩ. A parked pin with a 10 kΩ cell
to the excitation's DC level sits 0.02 to 0.05 mV above VCM (`we_ac`,
op_parked_mv in CI).

**Logic in d_cosim.** Three things stopped the first `channel_switch` runs:
- libvvp holds one design a process, so a second d_cosim instance for the
  reader's frames came up with no ports. The reader's CLK, reset and SPI
  frames are now a Verilog module around `leaquad_ctrl`
  (`benches/stimulus/reader_switch.sv`), one instance.
- The SPI flip-flops reset on RSTB's falling edge, and a RSTB that starts low
  has none, so the register stayed unknown and no frame was taken. RSTB now
  starts high and falls at time zero.
- `reset` and `op` restart the circuit, and a VVP simulation cannot run twice.
  The deck has one transient and no separate operating point. Icarus takes
  its first step after ngspice's operating point, where every select line is
  still low and the loop is open, so the operating-point proof is read at
  1 µs, in reset, before the first frame.

## Layout of the TIA core leaves

These were found by `signoff run signoff/tia_core.toml` (DRC of the drawn
leaves) while drawing tia_cg and boost_ota.

**Gate pads of M2 under the minimum metal1 area.** At l = 0.35 µm the
generator's poly contacts of XM2 carry metal1 pads of 0.07 µm², under the
0.083 µm² of met1.6 (Magic and KLayout). The top and bottom pads of XM2 are
now each joined by a metal1 bar.

**CZ via next to the MIM bottom plate.** The via stack that takes CZ from
metal3 up to XCC's top plate sat 0.8 µm from the bottom plate, against
1.34 µm to unrelated metal3 (capm.11 in Magic, capm.2b_a in KLayout). It now
sits 1.8 µm below the plate.

**OUT under a larger compensation capacitor.** A trial with XCC at 27.4 µm
(about 1.5 pF) and XRZ at 95 µm put XRZ's OUT riser under the bottom plate,
with a via2 inside it (capm.8), and the riser would have shorted OUT to VSS
through the plate. OUT now climbs in the lane between the two columns of
boost_ota, clear of the room kept for XCC, and the trial passes DRC.

**Step at a metal3 corner.** Two 0.4 µm wires that met at their centre lines
left a 0.2 µm step at the outer corner (met3.1). Bent routes in boost_ota are
now drawn as paths whose segments overlap by half a width at each corner.

The next three were met while adding the low range to tia_cg and drawing
tia_core as one cell.

**Switch gates joined on one finger only.** At l = 0.15 µm the kit's
generator staggers the gate contacts of a two-finger device, finger 0 below
and finger 1 above, so the gate bar used for the other devices caught only
one finger of XMPS, XMPX and XMNX, and LVS of tia_cg found three devices with
floating gates. Each switch now has a metal1 loop round one side that joins
its two contacts.

**Vias that were not drawn.** The first tia_core failed LVS with EL_R, GATE_R
and RANGE open on the replica side. The via stacks rounded the two edges of
each cut to the 5 nm grid separately, so at some centres a cut came out 5 nm
under the kit's minimum, and the kit's via procedure then printed a warning
and drew nothing. The stacks now size the cut in grid units around a rounded
centre, and `make layout` fails on that warning.

**Supply ripple with the drawn core.** With tia_core extracted whole, VDD
ripple at f_LO read 0.76 nA/mV at tt_1v80_27C (`supply_ripple`), against
0.44 nA/mV on the schematic and 0.51 nA/mV in the last CI run on the drawn
leaves. We removed groups of capacitors from the extracted netlist and
simulated the rest in place of the schematic. PB_SRC's capacitance to VSS
(about 14 fF) alone brought the figure to 0.55 nA/mV, and with every PB_SRC
capacitor removed it was 0.52 nA/mV. PB_SRC follows VDD only through the 5 pF
of its filter, so each femtofarad to VSS or to a quiet line lets VDD ripple
reach the gate-source voltage of the PMOS sources. About 6 fF of it is inside
the two tia_cg, and the rest is the 113 µm run that joins the mirrored stages
and its two risers. The PB_SRC line now runs alone at the top of the channel,
over a VDD strip and 4.5 µm from the next line, which took its coupling to
RANGE from 6.9 fF to 3.2 fF and the ripple to 0.71 nA/mV at tt_1v80_27C and
0.73 nA/mV at worst (ff_1v90_85C, 0 °C). Magic does not credit the strip
against the line's fringe to the substrate, so PB_SRC still reads 13.4 fF to
VSS. The run's length is set by the mirror floorplan, so the rest is to be
recovered in the bias block, with a larger PB_SRC filter capacitor or the
filter placed at the centre of tia_core.

## Layout of the bias block

This was found by `signoff run signoff/tia_core.toml` (DRC) on the first
drawing of bias.

**Metal3 pads in the stacks to metal4.** The four via stacks that take the
filter outputs from the resistor ends up to the metal4 lines under the MIMs
left a metal3 pad of about 0.13 µm² between via2 and via3, under the
0.24 µm² of met3.6 (Magic and KLayout). Each stack now has a 0.4 µm × 0.8 µm
metal3 pad.

## Corner crossings

Each block's shortest bench was run once at the crossings of supply,
temperature and passives that the specification's ranges allow, with
`make crossings` (configuration `benches/blocks/crossings.toml`, outside CI).
The TIA's AC benches (`tia_ac`, `tia_noise`, `boost_loop`, `supply_ripple`)
ran on the extracted leaves and the block benches (`tia_op`, `mixer_op`,
`mixer_lo`, `ref_filter_ac`) on the schematic. A corner named ss or ff has
res and cap high or low as the main corners do unless its name says
otherwise, and tt has them typical. Each crossing runs at its own temperature.
Every row of the configuration was met at every crossing. The three rows on
`mixer_op` were added after that run, from the figures it printed, which all
hold.

| Crossing | Z_T (dBΩ) | BW (MHz) | Z_in (Ω) | Noise (pA/√Hz) | PM (°) | PM, pad (°) | Ripple f_LO, 3 f_LO (nA/mV) | M1, tail, source margin (mV) | Mixer pair, LO held / through crossings (mV) | REF pole (kHz) |
|---|---|---|---|---|---|---|---|---|---|---|
| ss_1v70_0C | 97.7 | 16.3 | 128 | 2.47 | 67.1 | 69.1 | 0.72, 0.70 | 137, 104, 405 | 112 / 166 | 46 |
| ss_1v70_85C | 98.1 | 16.1 | 180 | 2.80 | 70.5 | 70.3 | 0.72, 0.70 | 73, 262, 407 | 125 / 184 | 44 |
| ff_1v70_0C | 95.3 | 25.6 | 96 | 2.63 | 67.2 | 62.7 | 0.65, 0.61 | 139, 178, 279 | 56 / 114 | 75 |
| ff_1v70_85C | 95.7 | 24.6 | 136 | 2.98 | 69.4 | 61.6 | 0.65, 0.63 | 76, 340, 275 | 73 / 135 | 72 |
| ss_1v70_0C_rlow | 95.1 | 25.4 | 95 | 2.64 | 67.4 | 62.2 | 0.66, 0.63 | 151, 133, 272 | 0.4 / 56 | 78 |
| ff_1v90_85C_rhigh | 98.2 | 16.4 | 177 | 2.79 | 70.0 | 70.2 | 0.70, 0.68 | 62, 508, 416 | 150 / 268 | 42 |
| tt_1v70_85C | 97.0 | 19.7 | 157 | 2.88 | 70.3 | 66.7 | 0.68, 0.67 | 75, 300, 344 | 100 / 161 | 55 |
| tt_1v90_0C | 96.6 | 20.3 | 108 | 2.53 | 65.9 | 66.0 | 0.66, 0.63 | 139, 339, 342 | 96 / 153 | 58 |

The thinnest point is the mixer input pair at ss, 1.7 V, 0 °C with res and
cap low. R_L is low there, so TIA_OUT sits at 1.30 V on a 1.7 V supply, and
the ss quad takes DP lowest. `mixer_op` holds the LO and sweeps the input to
0.29 V of difference with the 40 mV shift either way, and the pair keeps
0.4 mV. Through the LO crossings with the calibration input (0.21 V and the
40 mV shift, `mixer_lo`) it keeps 56 mV. The static sweep goes past the
largest swing that the specification's 3 µA gives, so we keep the case as a
row of the crossings configuration and do not widen the quad, which would load
the LO buffer and add kickback through the gate overlap. M1 keeps 62 mV at
ff, 1.9 V, 85 °C with res and cap high, its least margin.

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

**Loop bench on the real channel.** The first boost_loop built each loop from
the leaf schematics with a bias block of its own and a 10 MΩ, 1 nF stand-in
for the reference filter, so the drawn core could never enter it. tia_core now
leaves each loop open between the OTA output and the M2 gate, which are ports
of the two drawn leaves, and the channel joins them. The bench runs four whole
channels, each with its probe between those ports, so the real replica,
reference filter and mixers are in every loop.

**Tian probe placement.** Voltage injection alone read a loop gain of 101
against the true 50 on the two-pole test loop, because the break is loaded on
both sides. With the shunt current injected at the return node, Tian's two runs
give 1/(1 + T) = 1 + V(A)@1 − I(Vtian)@2, which reads 50.0 and a phase margin
within 0.1° of the closed form.

**Test inputs that could not see a slip.** Six slips in the measurement code
passed the tests, because each synthetic input gave the same answer with the
slip as without it. The tone signals were the same before and after the start
time, the TIA records had no start-up transient, V_X and V_Y settled at the
same rate, readings were flat over their last five cycles, the |Y| and phase
errors were positive, and the mixer offset was equal over its last two cycles.
Each input now differs where a slip would look, and each new test was
run against its slip in a scratch copy and failed there. The settling count of
`channel_tt` is now compared with the closed form, where before only the
test's own helper was.

**Missing columns.** A record without a column that `mixer_lin` needs stopped
with Tcl's own "key not known in dictionary", which does not say which file was
wrong. The post scripts now read columns through `post::column`, which names
the file and the column.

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

**Run time of the channel benches.** The LO buffers add fast edges to every
LO cycle, and `trtol = 1` makes ngspice follow them, so a channel reading now
takes about four times as long as in the first cut. Most of CI's wall time is
spent in these transients.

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

**Figures printed twice.** `tia_ac` printed the transimpedance and the input
impedance at 1 MHz once from `meas` and again from `echo`, so signoff showed a
range of two equal values for each row. The `meas` lines alone print them now,
and the test on the known-answer deck `tests/cases/tia_ac_known.sp` checks that every
figure appears once.

## Converged figures

A transient figure counts only where halving the step limit and tightening
reltol to 1e-4 moves it by less than a tenth of its margin. We showed this
once for each channel row at the corner where its margin is least.

**Channel compression.** At ff_1v90_85C `channel_compression` read 0.0956 dB
against its 0.1 dB row with the channel's 4 ns step limit. The figure moved
with the step at first order. The runs below are `signoff sim` of that bench
on a scratch copy of the project as it stood before the multiplexer made TIE
itself, with only the step settings changed (schematic blocks, extracted TIA
leaves, no mismatch).

| Step limit | reltol | Reading | Compression (dB) | CPU (s) |
|---|---|---|---|---|
| 4 ns | 1e-3 | 20 µs | 0.09564 | 111 |
| 4 ns, LO edges cut into eight breakpoints | 1e-3 | 20 µs | 0.09563 | 123 |
| 4 ns, Gear integration | 1e-3 | 20 µs | 0.09427 | 145 |
| 2 ns | 1e-3 | 20 µs | 0.09295 | 184 |
| 2 ns | 1e-4 | 20 µs | 0.09295 | 215 |
| 1 ns | 1e-4 | 20 µs | 0.09164 | 319 |
| 1 ns | 1e-3 | 12 µs | 0.09086 | 134 |
| 0.5 ns | 1e-4 | 20 µs | 0.09099 | 409 |

reltol has no effect, and breakpoints at the LO edges none either, so the
error is not in the mixers' switching. `tia_compression` at ff_1v90_85C and
85 °C, with the LO held, moves the same way (0.0925 dB at 4 ns, 0.0905 dB at
2 ns, 0.0896 dB at 1 ns), so it sits in the TIA's own large-signal response.
The TIA compresses because TIA_OUT rises towards VDD on the positive peaks and
the PMOS source loses its headroom there (0.42 V at the operating point, about
0.24 V at the peak against a vdsat of 0.145 V). That is also why more mixer
headroom would not widen the margin, and we run the row at a converged step
instead. From 1 ns to 0.5 ns the figure moves by 0.00065 dB against a tenth of
the margin of 0.00084 dB, so `channel_compression` runs at a 1 ns step limit
at its three corners. Readings of 12 µs moved it by 0.00078 dB, so its three
readings stay at 20 µs, all of the same length so that the LO's start-up
transient cancels between them.

The mismatch samples at typical compress less, and they run at the usual
4 ns in their own bench `channel_compression_mismatch`. Over the four samples
the worst figure was 0.0655 dB at 4 ns and 0.0642 dB at 2 ns with reltol 1e-4
(`signoff sim signoff/leaquad.toml channel_compression_mismatch --corner
tt_1v80_27C --samples 4`, with the multiplexer's NOR), a move of 0.0013 dB
against a tenth of the margin of 0.0035 dB.

A lasting fix is more headroom for the PMOS source at ff, which the plan's
servo on VDD − TIA_OUT for the quieter input stage would give.

**Every channel row.** Each row's figure at the corner where its margin is
least, from CI's `signoff run` (a fresh clone with the multiplexer's NOR, the
kit's pads and the present VPARK buffer, extracted TIA leaves, other blocks
schematic), against `signoff sim` of the same bench on a copy of that commit
whose channel decks have the step limit halved (2 ns, 0.5 ns for
`channel_compression`) and reltol at 1e-4. The admittance's mismatch samples
were run as samples 1 to 4, which hold the worst |Y| sample and the second
worst phase sample of the eight.

| Row | Corner | CI figure | Halved step, reltol 1e-4 | Move | Tenth of the margin |
|---|---|---|---|---|---|
| admittance_magnitude (and _we) | ff | 1.2276 % | 1.2092 % | 0.018 % | 0.177 % |
| admittance_phase (and _we) | ff | 0.0880° | 0.0904° | 0.0024° | 0.19° |
| admittance_magnitude_mismatch | tt, sample 1 | 1.3674 % | 1.3549 % | 0.013 % | 0.163 % |
| admittance_phase_mismatch | tt, sample 1 | 0.1150° | 0.1127° | 0.0023° | 0.19° |
| admittance_magnitude_slow_edges | ff | 1.2230 % | 1.2056 % | 0.017 % | 0.178 % |
| admittance_phase_slow_edges | ff | 0.0808° | 0.0833° | 0.0025° | 0.19° |
| randles_settling | tt | 11 cycles | 11 cycles | 0 | 8.9 cycles |
| randles_magnitude | tt | 0.0762 % | 0.0749 % | 0.0013 % | 0.29 % |
| randles_phase | tt | 0.0217° | 0.0218° | 0.0001° | 0.20° |
| supply_current | tt | 174.32 µA | 174.31 µA | 0.01 µA | 12.6 µA |
| supply_current_corners | ff | 176.62 µA | 176.60 µA | 0.02 µA | 12.3 µA |
| channel_compression (1 ns, then 0.5 ns) | ff | 0.09143 dB | 0.09099 dB | 0.00044 dB | 0.00086 dB |
| channel_compression_mismatch | tt, sample 1 | 0.06546 dB | 0.06419 dB | 0.0013 dB | 0.0035 dB |
| channel_change_settling | ff | 21 cycles | 20 cycles | 1 cycle | 7.9 cycles |
| two_resistor_magnitude | ss | 0.3350 % | 0.3219 % | 0.013 % | 0.0165 % |
| two_resistor_phase | ss | 0.1539° | 0.1375° | 0.0165° | 0.0146° |

The two-resistor phase at ss moved by more than a tenth of its margin. The
step was not the cause: with reltol at 1e-4 and the usual 4 ns step limit it
read 0.3224 % and 0.1379°, within 0.0005 % and 0.0004° of the halved-step
run. The 1 MΩ reading is under 1 mV at outputs that sit near 1.6 V, where the
default reltol of 1e-3 allows about 1.6 mV of Newton error, so
`channel_resistors` first ran with reltol 1e-4, at about 1.8 times the CPU
time (1252 s for its three runs in CI), and read 0.3224 % and 0.1379° at ss.
At reltol 3e-4 it reads 0.3178 % and 0.1374° at ss, within 0.0041 % and
0.0001° of the halved-step run, for 322 s at that corner against 428 s, so the
bench now runs at 3e-4.

**KLU.** `boost_loop` and `startup` run with `.options klu`. Against the
Sparse solver of a CI run of the same commit, every printed figure of
`boost_loop` agreed to the last digit at the three corners and temperatures
(111 s of CPU against 243 s), and `startup` moved by at most 5.5 µV in EL's
offset, against its 5 mV window (266 s against 394 s). The channel decks keep
Sparse, because device evaluation is most of their time, and KLU broke an
operating point of `channel_resistors` at ss when it was tried there.

The shorter offset readings (12 µs in place of 20 µs, in `channel_admittance`,
`channel_slow_edges`, `channel_tt` and `channel_offset`) moved the admittance
at ff from 1.2293 % and 0.0885° with a 20 µs offset to 1.2276 % and 0.0880°.

**Compression lost to the range switch.** With XMPS (5 µm) in the PMOS
source's drain and the core drawn, the TIA compressed by 0.1003 dB at 3 µA at
ff_1v90_85C and 85 °C (`tia_compression`, extracted), and the channel by
0.1003 dB (`channel_compression`, extracted), against 0.091 dB before the low
range and the 0.1 dB project row. The switch's few millivolts come straight
off the PMOS source's headroom, which is what limits compression at ff. A
wider XMPS helps slowly (0.1065, 0.0996, 0.0966 and 0.0949 dB for 5, 10, 20
and 40 µm, schematic) and does not fit beside XMPX in the drawn cell. R_L went
from 71.5 kΩ to 74.5 kΩ instead, which puts 0.52 V across it and lowers
TIA_OUT by about 20 mV at ff. The TIA then compresses by 0.0886 dB at
ff_1v90_85C (extracted), the transimpedance rises by 0.36 dB, and the low
range, where XRX sets the load, moves by 0.03 dB.

**KLU against Sparse on the drawn core.** Every transient bench took 1.4 to
1.8 times the CPU time on the drawn tia_core and bias than on the drawn leaves
(`tia_compression` at tt_1v80_27C: 36 s a run against 19 s on the schematic),
which would have taken CI past its 200 CPU-minutes. KLU was tried where the
figures have the least margin:

| Bench, corner | Sparse | KLU | CPU, Sparse against KLU |
|---|---|---|---|
| channel_admittance, tt_1v80_27C | 1.0797 %, 0.0725° | 1.0797 %, 0.0733° | 151 s, 123 s |
| channel_compression, ff_1v90_85C | 0.10034 dB | 0.10021 dB | 259 s, 235 s |
| tia_compression, tt_1v80_27C, three temperatures | 0.05333, 0.05626, 0.06224 dB | the same | 36 s, 28 s a run |
| tia_range_low, ff_1v90_85C | 54.09 µA, −0.00027 dB | the same | 96 s, 86 s |
| channel_resistors, ss_1v70_0C | 0.077 %, 0.130° | transient operating point | |

The compression runs were made before R_L changed. The decks built on
`benches/common/channel.sp` (admittance, compression, slow edges, offset,
Randles) and the two TIA transients now use KLU. channel_resistors keeps
Sparse, and so do channel_low and channel_switch, which were not compared.
The other corners were not compared, and CI's run is the first of them on KLU.

**CI's CPU budget on a slower machine.** The CI run of 7bef834 (the low
range's compensation switch at VSS) took 518 CPU-minutes against the budget
of 200, on a machine that ran every bench 2.1 to 3.5 times slower than the one
where 7124d10 had taken 191; channel_switch ran past its 30-minute time-out at
tt and ff. Nothing in the design had grown much: the budget had never had
room for a slower machine. Three changes to how the benches simulate, none to
what they measure, bring it back. The runs below are single decks taken from
that CI run's folders (`build/signoff/leaquad/spec/BENCH/CORNER/run.sp` of
the extracted core, other blocks schematic), edited and run with ngspice
beside up to seven others; CPU seconds are ngspice's own.

1. *Breakpoints at mid-edge.* The LO fixture's edges have a point at their
   middle, where the buffers switch. With that breakpoint ngspice's default
   truncation tolerance follows the switching, and `trtol = 1` could go. In
   `channel_admittance` at tt_1v80_27C (three readings):

   | Settings | \|Y\| error | Phase error | CPU (s) |
   |---|---|---|---|
   | trtol 1, 2 ns step limit (reference) | 1.0874 % | 0.0699° | 337 |
   | trtol 1, 4 ns (the old setting) | 1.0855 % | 0.0710° | 307 |
   | trtol 7, 4 ns | 1.0357 % | 0.0796° | 189 |
   | trtol 7, 16 ns | 1.1716 % | 0.1095° | 122 |
   | mid-edge, trtol 7, 8 ns | 1.1086 % | 0.0530° | 168 |
   | mid-edge, trtol 7, 16 ns (the new setting) | 1.1063 % | 0.0880° | 160 |
   | mid-edge, trtol 7, 32 ns | 1.1790 % | 0.1322° | 139 |
   | mid-edge, trtol 7, 16 ns, device bypass | 1.1594 % | 0.0998° | 96 |

   Device bypass also moved the conversion gain by 0.35 % and EL's LO ripple
   tenfold, so it is not used. Without the mid-edge breakpoint trtol 7 is
   biased where the margin is least: `channel_compression` at ff_1v90_85C read
   0.0899 dB at 4 ns and 0.0896 dB at 2 ns, against 0.0914 dB at trtol 1 and
   1 ns; with it, 0.0908 dB at 4 ns and 0.0907 dB at 2 ns. For the mismatch
   samples, sample 2 of `channel_compression_mismatch` read 0.0615, 0.0617 and
   0.0619 dB at 16, 8 and 4 ns, and 0.0625 dB with the breakpoints, trtol 1
   and 1 ns; the old setting (trtol 1, 4 ns, no breakpoint) had read
   0.0694 dB there, 0.007 dB high. `channel_resistors` at ss_1v70_0C no longer
   needs reltol 3e-4: at the default reltol its worst phase error read 0.1254°
   at 16 ns and 0.1274° at 8 ns, against 0.1286° in CI, in 340 s against
   616 s at 3e-4. At ff its worst \|Y\| error read 0.1926 % at 16 ns and 0.1942 % at
   8 ns at the default reltol, against 0.1926 % in CI. The TIA transients with the LO
   held read the same at a 10 ns step limit: `tia_compression` at
   ff_1v90_85C, 85 °C gave 0.0885, 0.0886 and 0.0887 dB at 10, 2 and 20 ns, and
   `tia_range_low` at ff gave 54.09, 54.06 and 54.12 µA.
2. *Parallel fingers merged.* Magic writes each finger of the drawn core and
   bias as its own instance, 176 transistors in all.
   `scripts/merge_parallel.tcl` writes fingers on the same four nets with the
   same model and parameters once, with `m` for the simulator and `mult`,
   which the kit's models take into the area of their threshold mismatch, so
   that one draw has the spread of the mean of the fingers. 57 instances are
   left. `channel_admittance` at tt_1v80_27C read the same conversion gain
   (25926.3 V/A) and supply current (174.38 µA), 1.1088 % and 0.0970° against
   1.1063 % and 0.0880°, in 106 s against 160 s. The merged netlist is what
   signoff/leaquad.toml simulates (`extracted`); signoff/tia_core.toml judges
   Magic's own.
3. *No reading that is not used.* channel_switch reads the low range's steady
   level only at the corner where it runs the range change.
4. *The channel change under d_cosim.* With the new settings the CI run of
   39b294c printed "Error: time reversal ... in Icarus Shim VPI!" in
   channel_switch at all three corners, during the SPI frames, which voids
   those runs. An output of the logic that falls inside an analog step makes
   d_cosim cut the step back to the output's time, and with longer steps that
   time fell before Icarus's own. The d_cosim model now delays its outputs by
   20 ns, more than the 16 ns step limit, so that no output cuts a step: over
   the second frame at ss_1v70_0C (24 µs of record) the 1 ns default printed
   the error twice and 20 ns not at all, in the same CPU time. Every select
   and range edge then comes 20 ns later, against LO cycles of 1 µs and a
   break-before-make gap of at least 125 ns. The same deck with KLU gave
   whole-cycle averages of V_X and V_Y equal to Sparse's to five digits over
   that frame, in 0.91 of the CPU time. d_cosim in the deck doubles the time
   points of every microsecond (350 against 182 over 40 µs at ss, with the
   logic replaced by fixed select levels), whether the logic's clock runs or
   not, so channel_switch costs about twice as much a microsecond as the
   other channel benches.
5. *Start-up.* At a 50 ns step limit `startup` gave every figure of a 20 ns
   and a 25 ns limit to 1 µV (ss_1v70_0C at 0 °C, ff_1v90_85C at 85 °C), in
   about 0.8 of the CPU time of 20 ns.

CI on a fresh clone of f86451a, alone on the same slow machine: 195
CPU-minutes against the budget of 200 (benches 176.9), 2216 s of wall time,
SIGNOFF PASS for tia_core and SIGNOFF OPEN for leaquad, whose one failed item,
range_change_settling at ss and ff, is pending as before. channel_switch took
40.3 CPU-minutes of it (tt 17.7, ss 11.9, ff 10.6), against 29.0 at ss alone
in the run of 7bef834. The figures of that run moved within a tenth of their
margins against 7bef834, except where a row's values belong to new mismatch
draws: the merged fingers draw their threshold mismatch once a group, so the
mismatch samples are new samples (admittance 1.34 % and 0.34° worst against
1.38 % and 0.35°, channel compression 0.062 dB against 0.069 dB, offsets
within ±2.13 mV against ±2.03 mV). `channel_slow_edges` moved most: its phase
error at ff read 0.148° against 0.092° at ss before.

Halved step limit (8 ns) against that CI run (16 ns), from the run folders of
f86451a's CI; channel_switch, channel_offset and the model's figures were not
re-run this way:

| Bench, corner | 16 ns (CI) | 8 ns | Tenth of the margin |
|---|---|---|---|
| channel_admittance, ff | 1.2573 %, 0.1190° | 1.2403 %, 0.1047° | 0.174 %, 0.188° |
| channel_slow_edges, ff | 1.1844 %, 0.1484° | 1.0787 %, 0.0502° | 0.182 %, 0.185° |
| channel_tt, tt | 11 cycles, 0.0789 %, 0.0222° | 11 cycles, 0.0792 %, 0.0255° | 8.9 cycles, 0.29 %, 0.20° |
| channel_low, ss, resistors | 0.0108 %, 0.0654° | 0.0109 %, 0.0753° | 0.049 %, 0.023° |
| channel_low, ss, 1 kΩ + 220 pF | 0.0860 %, 0.0456° | 0.0965 %, 0.0627° | 0.29 %, 0.195° |

The slow-edge figures pass, but move by about half the allowance: the
buffers switch away from the 20 ns edge's middle, where the breakpoint is.

## Real-number model

**Package variables through ports.** The first model read its parameters
into a package and passed them to the mixers and low-pass filters as port
connections. Icarus evaluated those connections once, before the parameter
file was read, so every time constant and mixer gain was zero and the model
printed V_X = V_Y = 0 at every load. Each module now reads the package
variables in its own continuous assignments, and the tests read a known
resistor, capacitor and offset through the whole model.

**Icarus 13 and strings.** Associative arrays and initialised string arrays
do not elaborate in Icarus 13, and a `case` on a string compared operands of
different widths at run time. The parameter reader keeps its bookkeeping by
index, with a function that names each index.

**Floating outputs in the mixer AC deck.** The first mixer deck held the LO of
the I mixer only, so VYP and VYN had nothing but the ADC's 2 pF each. ngspice
found a singular matrix, fell back to a transient operating point, and the
model bench stopped on its log check. The deck now holds both mixers, as the
channel has them.

**Where the model and the transistors differ.** Of the 1.08 % error that the
transistors read against the ideal load at tt, the model reads 0.87 % from
the 50 Ω source and the input impedance alone, which it has as 47 Ω + j114 Ω
at 1 MHz. The first model took zt at 10 kHz, and its conversion gain came out
3.3 % above the channel's (25.6 against 24.8 kV/A at tt). An earlier version
of this note put that on the mixer decks, which drive the mixers through
1 kΩ rather than from TIA_OUT. The tia_ac table shows the real cause: |zt|
falls by 2.7 % from 10 kHz to 1 MHz, mostly below 100 kHz where the reference
filter acts, while the 20 MHz pole gives only 0.1 %. With the model's
transimpedance fitted at f_LO, G is 24.97 kV/A against 24.81 kV/A (0.65 %)
and |Y| of 10 kΩ + 22 pF is 0.11 % from the channel's at tt_1v80_27C. At
ss_1v70_0C and ff_1v90_85C the G differences are 0.38 % and 1.01 %, and the
|Y| differences 0.05 % and 0.17 % (`signoff sim signoff/leaquad.toml model`
at each corner, extracted TIA leaves). Calibration takes a gain difference out of |Y|, so the gain is held
by a row of its own.

**gnuplot and an empty HOME.** gnuplot 6.0 crashes with a segmentation fault
when HOME is set to an empty string, and the plot script's test failed in a
fresh clone run that way. The script now unsets an empty HOME before it calls
gnuplot.

## Input noise stretch

The binding noise row asks for 4 pA/√Hz at 1 MHz and the stretch row for
2 pA/√Hz. The design as it stands gives 2.89, 2.82 and 2.99 pA/√Hz at
tt_1v80_27C, ss_1v70_0C and ff_1v90_85C (`tia_noise`, schematic, with the
multiplexer in the channel). Every corner is worst at 85 °C, where kT is
highest, and the figures below are taken there.
The block bench `noise_breakdown` (`benches/blocks/noise_breakdown.sp`) shows
where the noise comes from. It repeats the `tia_noise` analysis at 1 MHz with
ngspice's per-device summary and refers each device's share of the output
noise to the input through the transimpedance of the total. The Present column
below is its run at ff_1v90_85C (`signoff sim benches/blocks/blocks.toml
noise_breakdown --corner ff_1v90_85C --schematic`). The attempt columns come
from the same per-device analysis on each attempt's netlist. Those netlists are
not in the repository, because none of the attempts is in the design.

| Contributor, ff_1v90_85C at 85 °C | Present | Attempt 1 | Attempt 2 | Attempt 3 |
|---|---|---|---|---|
| PMOS source at TIA_OUT (MP, with XRP from attempt 1) | 1.59 | 1.06 | 1.06 | 0.75 |
| Sink (M1 and XRS) | 1.57 | 1.47 | 1.47 | 1.16 |
| Boost pair (MA, MB) | 1.33 | 1.34 | 0.95 | 0.93 |
| Boost mirror (MC, MD, RC, RD) | 1.24 | 1.26 | 0.88 | 0.87 |
| Load R_L | 0.56 | 0.56 | 0.56 | 0.56 |
| Gate-line filters (XRF_S, XRF_N) | 0.50 | 0.27 | 0.27 | 0.18 |
| Total | 2.99 | 2.67 | 2.33 | 1.97 |

All values are in pA/√Hz. In the present design the sink splits into
1.24 pA/√Hz from M1 and 0.96 pA/√Hz from XRS. The rows above leave
0.31 pA/√Hz of the total, most of it from the multiplexer's TIE switch, which
ties SENSE to EL while no electrode is selected (0.22 pA/√Hz), and from the
replica stage through the reference filter (0.18 pA/√Hz). M2 gives
0.03 pA/√Hz. The bias block's own devices give 0.08 pA/√Hz together, and what
reaches the input from the bias block is mostly the thermal noise of the two
1 MΩ gate-line filters. The same run's total equals the `tia_noise` figure at
ff_1v90_85C and 85 °C on the schematic (2.99 pA/√Hz).

**Attempt 1, quieter current sources.** The PMOS source got 11.4 kΩ of
degeneration (res_high_po, 1.41 µm by 48 µm) and its own master in the bias
block, an M1-type copy feeding a 60 µm by 4 µm diode with 15.2 kΩ (two 32 µm
units) above it. The other PMOS copies keep the plain master. M1 went from
4 to 8 units of the 9 µm finger (72 µm, L = 8 µm). It needs about 50 mV less
V_GS at 20 µA, and that voltage went into XRS, now 10 kΩ (42 µm). M1
keeps 76 mV beyond vdsat at ff_1v90_85C (`tia_op`). The noise fell to 2.54,
2.44 and 2.67 pA/√Hz at tt, ss and ff (`tia_noise`, schematic). The source
dropped from 1.59 to 1.06 pA/√Hz, but the sink only from 1.57 to
1.47 pA/√Hz, because EL sits at VCM and leaves M1 no more room. Compression
rose to 0.27 dB at ff_1v90_85C and 0 °C (`tia_compression`, schematic), since
XRP takes 0.15 V of TIA_OUT's headroom.

**Attempt 2, boost OTA at twice the current.** On top of attempt 1, the boost
OTA was doubled as a whole: a 40 µA tail (240 µm), a 192 µm pair at
L = 0.5 µm, 6 µm mirror devices over 9.2 kΩ, and 8.45 kΩ with 1.2 pF for the
compensation. The pair then runs at the same gm/I_D (about 15 V⁻¹) with twice
the gm, and the mirror pole and the loop crossover stay where they were. The
noise fell to 2.20, 2.10 and 2.33 pA/√Hz (`tia_noise`, schematic). Both OTA
groups dropped by close to √2, and every other TIA row improved. The two OTAs
add 40 µA to the supply current.

**Attempt 3, less current in the TIA branch.** On top of attempt 2, M1 went to
5 units (45 µm) over 16 kΩ and the PMOS source to 4 units (40 µm) over
22.8 kΩ. M2 then carries 12.5 µA instead of 20 µA, and R_L keeps about
6 µA, so TIA_OUT stays close to its old level (1.49 V at ff_1v90_85C,
`tia_op`). The noise fell to 1.87, 1.80 and 1.97 pA/√Hz (`tia_noise`,
schematic), which meets the stretch row at every corner and temperature, by
1.3 % at ff_1v90_85C and 85 °C. The price is gm2, which falls to 0.26 mS at
85 °C. Z_in rises to 197 Ω and the pad loop's phase margin falls to 61.6°.
The PMOS source also has less room at the positive peak. Compression at
3 µA peak rises to 0.42 dB and the 1 dB input range at ff_1v90_85C falls from
6.78 µA to 5.21 µA (`tia_range`, schematic).

| Run (schematic) | Present | Attempt 1 | Attempt 2 | Attempt 3 |
|---|---|---|---|---|
| Noise, tt_1v80_27C (pA/√Hz) | 2.89 | 2.54 | 2.20 | 1.87 |
| Noise, ss_1v70_0C (pA/√Hz) | 2.82 | 2.44 | 2.10 | 1.80 |
| Noise, ff_1v90_85C (pA/√Hz) | 2.99 | 2.67 | 2.33 | 1.97 |
| Transimpedance, least (dBΩ) | 95.36 | 95.40 | 95.40 | 95.46 |
| Bandwidth, least (MHz) | 18.1 | 16.4 | 15.8 | 18.5 |
| Z_in at 1 MHz, most (Ω) | 166 | 167 | 150 | 197 |
| Boost phase margin, least (°) | 68.8 | 69.4 | 73.0 | 71.1 |
| Pad loop phase margin, least (°) | 64.0 | 65.1 | 69.2 | 61.6 |
| Compression at ff_1v90_85C (dB) | 0.09 | 0.27 | 0.27 | 0.42 |

Noise is the 85 °C figure of each corner. The other rows are the worst over
the three corners and three temperatures (`tia_ac`, `boost_loop`), except
compression, which was run at ff_1v90_85C only (`tia_compression`).

**Where the floor is.** Both current sources at the input carry DC current,
and their noise current cannot go below that of a resistor that drops the
whole headroom. A resistor carrying I across V gives 4kT·I/V. A MOSFET gives
4kT·γ·gm with gm of about 2I/V_ov. In these models a single nfet_01v8 at
L = 8 µm and 20 µA shows γ of about 2.2 at 1 MHz, and pfet_01v8 at L = 4 µm
about 0.9. A volt spent on V_ov therefore costs about four times as much noise
power as a volt spent on degeneration for M1, and about 1.4 times for the PMOS
source. Shorter nfets are worse, because their flicker noise still counts at
1 MHz (γ of about 3.6 at L = 2 µm).

The headroom is tightest at ff_1v90_85C. EL sits at VCM, which is lowest there
(0.42 V), and M1 must keep about 70 mV beyond vdsat, which leaves 0.35 V for
V_ov and the drop across XRS. VCM cannot rise to give more, because the OTA
tail has only 0.10 V beyond vdsat at ss_1v70_0C. At 85 °C, 4kT is
1.98·10⁻²⁰ J, and a sink carrying 20 µA across 0.35 V of resistance alone would
make 1.06 pA/√Hz. The PMOS source has VDD − TIA_OUT = 0.42 V at
ff_1v90_85C, and 3 µA peak of signal takes 0.18 V of that, which leaves about
0.24 V. At 13.3 µA that gives 1.05 pA/√Hz. R_L makes 0.57 pA/√Hz at 61 kΩ and
can only grow, since the transimpedance row needs at least 50 kΩ. The boost
pair at 10 µA a side gives 1.33 pA/√Hz through the 10 kΩ source, and it is
already at gm/I_D of 15 V⁻¹ against about 24 V⁻¹ in weak inversion. Widening
alone can gain at most 20 %.

With the present currents these four floors alone add up to 2.08 pA/√Hz,
before the mirror and before any MOSFET noise in the current sources. The
stretch row therefore cannot be reached by sizing at the present currents.
More OTA current alone leaves 20 µA in the branch and gives 2.33 pA/√Hz
(attempt 2). The row needs current moved out of the branch and into the
OTA. At the currents of attempt 3 the same floors add up to 1.57 pA/√Hz, and
the real circuit gives 1.97 pA/√Hz. The branch current cannot fall much further, because Z_in grows
as 1/gm2 and would reach 300 Ω at about 8 µA, and the pad loop loses phase
as the EL pole follows gm2 down.

**Conclusion.** Attempt 3 reaches 2 pA/√Hz on the schematic, by 1.3 % at
ff_1v90_85C and 85 °C, but it does so by taking headroom from the PMOS source,
and the whole channel then loses its linearity. With attempt 3 the channel
compresses by 0.32 dB at 3 µA against 0.3 µA at ff_1v90_85C
(`channel_compression`, schematic, no mismatch), where the project row allows
0.1 dB and the present design gives 0.096 dB. The |Y| error of 10 kΩ + 22 pF
rose from 1.18 % to 1.52 % there (`channel_admittance`, schematic), because
calibration at 3 µA now compresses more than the test load at 2.4 µA. A met
row is never traded for a stretch row, so none of the three attempts is in the
design. The stretch row stays unmet at 2.98 pA/√Hz (ff_1v90_85C, 85 °C,
`tia_noise`, extracted leaves), and the analysis above shows why. At the
present branch current the input floor alone is 2.08 pA/√Hz, and a branch
current low enough to go below 2 pA/√Hz leaves the PMOS source too little room
for 3 µA at ff_1v90_85C. Attempt 3 was also run on the schematic with
`tia_ac`, `boost_loop` and `supply_ripple` at all three corners,
`tia_compression`, `startup` at ss_1v70_0C, and the block benches `tia_op`,
`ota_offset` and `tia_range`. It was not drawn, extracted, or run with
mismatch or at the resistor crossings.

**Attempt 4, a resistor sink and a headroom servo.** Attempt 4 takes the
three steps of the plan together and keeps the supply within 40 µA of the
present design. It was designed on the design before the low range and the
drawn tia_core and bias, and every figure of this attempt is from the
schematic (`signoff sim ... --schematic --samples 0`, TIA leaves schematic as
well). Its netlists are not in `ip/`, which holds the design as drawn.

| Part | Present | Attempt 4 |
|---|---|---|
| Sink at EL | M1, 4 units (36 µm, L = 8 µm) over 7.6 kΩ, 20 µA | XRS, 33 kΩ (res_high_po, 1.41 µm by 142 µm), 13.5 µA at typical |
| PMOS source | 8 units (80 µm, L = 4 µm) from the master, 13.3 µA | 6 units (60 µm) over 32 kΩ (1.41 µm by 138 µm), 4.7 µA at typical |
| PMOS gate line | PB through 1 MΩ and 5 pF in the bias block | headroom servo on REF_RAW, through 1 MΩ and 5 pF |
| Main boost OTA | one boost_ota, 20 µA tail | three boost_ota in parallel on BOOST, 60 µA of tail |
| Replica boost OTA | one boost_ota | unchanged |

The sink resistor drops the whole of VCM, so its current follows VCM and the
resistor corner, from 12.0 µA at ss_1v70_0C and 85 °C to 15.3 µA at
ff_1v90_85C and 0 °C (`tia_op`). The servo takes up that spread. It compares
REF_RAW with 0.65 of VDD from a 2 MΩ divider and drives the gate line of both
PMOS sources, so TIA_OUT keeps its distance from VDD at every corner without
any high-pass on the signal, since REF_RAW carries none. It is a symmetrical
OTA with an NMOS pair on split tails from NB_SINK (about 1.8 µA each) and
250 kΩ between the sources, lvt PMOS mirror loads, and output branches at a
quarter of the pair current, which puts its transconductance near 1.7 µS. Its
output node has 2 pF, and the 1 MΩ and 5 pF of the old gate-line filter
follow it, with their pole near 110 kHz. A scratch AC run at ff_1v90_85C with
the loop broken at the servo's input by a 1 GH inductor (not a bench of the
project) gave a loop gain of 78 at DC, a crossover at 36 kHz with 74° of
margin, and 0.005 at 1 MHz (69, 43 kHz, 72° and 0.006 at 0 °C). The servo
and its divider draw about 5 µA. The three main OTAs are copies of the drawn
cell, so the gain at 1 MHz and the mirror pole stay as they were, and the
pair and mirror noise falls by √3.

| Node (`tia_op`, schematic) | Present | Attempt 4 |
|---|---|---|
| VDD − TIA_OUT, tt_1v80_27C | 0.47 V | 0.63 V |
| VDD − TIA_OUT, ss_1v70_0C at 0 °C | 0.53 V | 0.60 V |
| VDD − TIA_OUT, ff_1v90_85C at 85 °C | 0.42 V | 0.66 V |
| TIA_OUT, tt / ss / ff | 1.33 / 1.17 / 1.48 V | 1.17 / 1.10 / 1.24 V |
| σ of TIA_OUT over 8 mismatch samples, tt / ss / ff | | 17 / 19 / 13 mV |
| Branch current, tt / ss at 85 °C / ff at 85 °C | 19.8 µA | 13.5 / 12.0 / 14.3 µA |
| gm of M2, ss at 85 °C | | 0.24 mS |

At the 3 µA peak of the compression row TIA_OUT moves by 0.19 V to 0.25 V,
so the lower TIA_OUT at ss takes the mixers' input down to about 0.86 V
there, close to the 0.82 V at which their tails were sized. The servo holds
its target to within 5 mV at ss and 12 mV at ff. The attempt's mixer block
benches took their TIA_OUT levels from these figures.

**Servo noise on the gate line.** In the first cut the servo's output was the
gate line itself, with 5 pF and output branches at half the pair current.
`noise_breakdown` at ff_1v90_85C gave the servo 0.93 pA/√Hz and a total of
2.25 pA/√Hz. The output branches' noise current lands on the line's 5 pF,
about 32 kΩ at 1 MHz, and the PMOS sources turn that voltage into current at
TIA_OUT. The branches now carry a quarter of the pair current into 2 pF of
their own, and the 1 MΩ and 5 pF follow, which took the servo to
0.07 pA/√Hz.

**Servo offset.** That servo had 1 MΩ between its tails and mirror devices of
4 µm² to 16 µm². `tia_op` with 8 mismatch samples at tt_1v80_27C spread
TIA_OUT from 1.068 V to 1.314 V (σ of 77 mV), which would have taken the PMOS
source into triode at ss in a 3σ sample. The mirrors' current mismatch is
divided by the servo's transconductance, which was only 0.5 µS. With 250 kΩ
between the tails and mirror devices of four times the area, the same run
gives 1.152 V to 1.208 V (σ of 17 mV), and the noise did not move.

**The sink resistor and the OTA's noise voltage.** With 26 kΩ (17 µA) in
place of M1, the three OTAs' pair and mirror gave 1.08 and 1.02 pA/√Hz where
0.79 and 0.74 pA/√Hz were expected, and the sense switches rose from 0.32 to
0.44 pA/√Hz. The loop holds WE0 at the OTA's own input noise voltage, and a
resistor at EL turns that voltage into current alongside the 10 kΩ source.
At ff_1v90_85C the admittance at EL grew from about 1.03·10⁻⁴ S to
1.46·10⁻⁴ S, so every voltage noise ahead of the OTA counted 1.4 times. A
resistor sink therefore costs more than its own 4kT/R, which the hand figure
of 1.8 pA/√Hz left out. At 26 kΩ a degenerated M1 would have done about as
well. The resistor went to 33 kΩ, which lowers both its own noise and the
admittance, and the total at ff_1v90_85C fell from 2.05 to 1.90 pA/√Hz.

**Compression at ss.** With 24 kΩ of degeneration and 17 µA in the branch,
ss became the binding corner at 0.076 dB (`tia_compression`, ss_1v70_0C at
85 °C, schematic), against 0.006 dB at ff. The divider gives the least
headroom at 1.7 V, while the drop across the source resistor and the signal
swing grow with the resistor corner, and the PMOS source kept only 14 mV
beyond vdsat at the peak. With 33 kΩ in the sink the source carries 4.8 µA
at ss and 85 °C, and 32 kΩ of degeneration drops 0.18 V there, which leaves
the device 0.31 V beyond vdsat at the operating point. The ss compression is
now 0.025 dB.

The per-device split at ff_1v90_85C and 85 °C (`signoff sim
benches/blocks/blocks.toml noise_breakdown --corner ff_1v90_85C --schematic`)
is below, in pA/√Hz. The Present column is the same bench on the present
design today, through WE0.

| Contributor | Present | Attempt 4 |
|---|---|---|
| PMOS source (MP, with XRP in attempt 4) | 1.58 | 0.63 |
| Sink (M1 and XRS, XRS alone in attempt 4) | 1.57 | 0.82 |
| Boost pair (all main OTAs) | 1.37 | 1.02 |
| Boost mirror (all main OTAs) | 1.28 | 0.95 |
| Load R_L | 0.56 | 0.56 |
| Gate-line filters (XRF_S and XRF_N), servo with its filter | 0.50 | 0.09 |
| Sense switches of WE0 | 0.32 | 0.41 |
| Total | 3.03 | 1.88 |

The rows below are the worst figure over 0, 27 and 85 °C at each corner,
each from `signoff sim signoff/leaquad.toml BENCH --corner C --schematic
--samples 0 -j 2`. The Present column is CI's figure of the present design
with extracted TIA leaves, from the project's results, at the corner named.

| Row (bench) | tt_1v80_27C | ss_1v70_0C | ff_1v90_85C | Present, extracted |
|---|---|---|---|---|
| Noise at 0, 27, 85 °C (`tia_noise`), pA/√Hz | 1.50, 1.60, 1.78 | 1.45, 1.54, 1.71 | 1.59, 1.70, 1.88 | 3.03 (ff, 85 °C) |
| Transimpedance, least (`tia_ac`) | 96.97 dBΩ | 98.03 dBΩ | 95.64 dBΩ | 95.3 dBΩ (ff) |
| Bandwidth, least (`tia_ac`) | 20.2 MHz | 17.3 MHz | 23.6 MHz | 17.2 MHz (ss) |
| Z_in at 1 MHz, most (`tia_ac`) | 173 Ω | 210 Ω | 140 Ω | 185 Ω (ss) |
| TIA compression at 3 µA (`tia_compression`) | 0.005 dB | 0.025 dB | 0.001 dB | 0.091 dB (ff) |
| Boost-loop phase margin, least (`boost_loop`) | 67.9° | 69.2° | 63.3° | 58.6° (ff) |
| Pad-loop phase margin, least (`boost_loop`) | 67.9° | 71.5° | 63.3° | 58.6° (ff) |
| VDD ripple at f_LO (`supply_ripple`) | 0.38 nA/mV | 0.44 nA/mV | 0.36 nA/mV | 0.54 nA/mV (ss) |
| VDD ripple at 3 f_LO, weighted (`supply_ripple`) | 0.41 nA/mV | 0.43 nA/mV | 0.39 nA/mV | 0.53 nA/mV (ss) |
| Start-up (`startup`) | 1 | 1 | 1 | 1 |
| Current into EL from seven parked cells (`we_ac`) | 39.4 pA | 23.7 pA | 74.5 pA | 49.5 pA (ff) |
| Channel compression, 4 mismatch samples (`channel_compression_mismatch`) | 0.017 dB | | | 0.065 dB (tt) |
| Channel compression (`channel_compression`) | | 0.013 dB | 0.016 dB | 0.091 dB (ff) |
| \|Y\| and phase error, 10 kΩ + 22 pF (`channel_admittance`) | | 0.883 %, 0.087° | 0.997 %, 0.117° | 1.23 %, 0.088° (ff) |
| Supply current (`channel_tt`) | 206.0 µA | | | 174.3 µA |

`channel_tt` at typical also gave 11 cycles of settling and 0.032 % and
0.020° of error on the Randles cell. The parked current rose by half at ff
for the same reason as the OTA's noise. The parked cells reach SENSE through
the off switches, the loop moves EL with it, and the sink resistor turns that
voltage into current. It still has a quarter of its row in hand.

**Range change.** While RANGE = 1 turns the PMOS sources off, REF_RAW falls
far below its target and the servo drives its output and the gate line to
VSS. When the sources come back on they start at the current that 32 kΩ
allows, TIA_OUT sits near VDD, and the servo must first recharge 7 pF from an
output branch of a few hundred nanoamperes. A block bench of the attempt, `servo_recovery` (not in the
repository, like the attempt's netlists), starts from that state (servo output and gate line at VSS) and reads the time
until TIA_OUT and REF_RAW stay within 1 mV of their final level: 26 µs at
tt_1v80_27C and ss_1v70_0C, and 24 µs at ff_1v90_85C (`signoff sim
benches/blocks/blocks.toml servo_recovery --corner C --schematic`). With the
first servo of 1 MΩ between the tails it took 74 µs to 89 µs. That leaves
about 75 LO cycles for the rest of a range change, which the low range's own
settling must fit into. If it does not, the gate line can be held while
RANGE = 1, for example by a switch in series with XRF that opens with RANGE
so that XCS keeps PB_SRC at its level. Neither the low range nor such a
switch was built or simulated here.

The block benches gave the rest. The 1 dB input range (`tia_range`) is
10.5 µA at tt_1v80_27C and 8.08 µA at ss_1v70_0C, against 7.30 and 7.65 µA
before. At ff_1v90_85C the TIA compresses by only 0.67 dB at 12 µA, the
bench's largest level, so it reports no 1 dB point there (6.78 µA before).
`ota_offset` puts EL within 0.39 mV of VCM at all three corners. On the
channel benches, `model_gain` reads the conversion gain as 25.9, 29.6 and
22.0 kV/A at tt, ss and ff (18 to 36 kV/A), `model` at ff_1v90_85C agrees
with the transistors to 0.06 % in |Y| and 0.20 % in G, and
`channel_slow_edges` at ff_1v90_85C gives 0.996 % and 0.116°.
`channel_resistors` at ss_1v70_0C gives 0.201 % and 0.108° for the
two-resistor rows (0.5 % and 0.3°), and `channel_switch` at ff_1v90_85C
settles a channel change in 8 cycles (21 before). Over 8 mismatch samples at
tt_1v80_27C, `channel_admittance` gives at most 1.12 % and 0.108° (1.37 %
and 0.13° before).

**Outcome.** Attempt 4 meets the 2 pA/√Hz stretch row on the schematic at
every corner and temperature, at 1.88 pA/√Hz at ff_1v90_85C and 85 °C, and
every row that was run still holds. Against the present design's extracted
figures it has more margin in compression, phase margin, supply ripple and
input range, and less in Z_in at ss and 85 °C and in the parked current at
ff. It draws 31.7 µA more at typical. The next knob would be the pins' sense
switches (0.41 pA/√Hz), which we left alone. Nothing of attempt 4 is
extracted, because tia_cg was not redrawn, and it was not run at the
resistor crossings or with `channel_offset`.

**Why attempt 4 is not in the design yet.** It changes every drawn cell of
the TIA: tia_cg loses M1 and gains two resistors, tia_core takes three main
OTAs and the servo, and the bias block loses the PMOS gate line's master. The
low range also needs its extra sink rebuilt, because a switched M1-type sink
on NB_SINK no longer has a line to copy, and its phase margin, compression and
settling must be run again with a resistor at EL. The stretch row is judged on
the extracted core, so until those cells are redrawn and the low range is
rebuilt on attempt 4, the row stays unmet at the drawn core's figure, and the
design keeps the circuit whose layout is signed off.

## Rows through the WE pin

In a reading TIE is open, the current enters a WE pin and passes its force
switch, and the boost loop closes through the pin's sense switch. The TIA
benches (`tia_ac`, `tia_noise`, `tia_compression`, `supply_ripple`, `we_ac`)
therefore run on the shipped top `leaquad` with WE0 selected
(`benches/common/tia.sp`). The test current, or the noiseless 10 kΩ source of
the noise row, goes into WE0, which carries its 2 pF of cartridge wiring and
its pad like every other pin, and EL has nothing of the bench on it. Each deck
prints EL − VCM and WE0 − VCM (`op_el_mv`, `op_we_mv`) and the boost outputs
from its operating point, and stops with an error when one is out of its
window. The old harness at EL is kept as `benches/common/tia_el.sp` for
`core_zin` alone, the row of the drawn core in `signoff/tia_core.toml`.

**Pads.** Each WE pin has the kit's one-diode analog pad
(`sky130_ef_io__analog_minesd_pad`), with its pd2nw diode on VDD and its
pw2nd diode on VSS, so the channel needs no separate pad-ring rail. The
diodes are typed at their drawn size (50 µm² and 102 µm) in
`benches/fixtures/pins.sp`, and the part of the pad's 2 pF that they do not
make sits to VSS as 1.92 pF. The block bench `pad_cap` reads them at 0.45 V
and 1 MHz (`signoff sim benches/blocks/blocks.toml pad_cap --corner C
--schematic`):

| Corner | Upper diode | Lower diode | Whole pin | Leakage out of the pin | Upper diode's share of VDD ripple |
|---|---|---|---|---|---|
| tt_1v80_27C | 34.8 fF | 45.3 fF | 4.000 pF | 0.02 pA | 0.22 nA/mV |
| ss_1v70_0C | 37.3 fF | 51.4 fF | 4.009 pF | 0.00 pA | 0.23 nA/mV |
| ff_1v90_85C | 32.3 fF | 38.8 fF | 3.991 pF | 3.3 pA | 0.20 nA/mV |

The whole pin includes the 2 pF of wiring. The leakage is read with gmin at
1e-15 S, because ngspice's default puts a picoampere of its own across each
junction. At 85 °C the lower diode leaks 4.7 pA and the upper 1.4 pA, which
the loop supplies at WE0 and the park path at a parked pin.

**The diodes' series resistance.** The first `tia_ac` run with the diodes in
put TIA_OUT 38 mV low at tt_1v80_27C, 27 °C (1.286 V against 1.324 V with the
diodes left out), as if 0.5 µA left EL that no device carried. At the drawn
area the models' series resistance comes to about 1e-11 Ω. In a small deck
the source that held a pin read zero current while the diode carried
picoamperes, and a pin fed through 1 MΩ had no operating point at all (NaN).
The instances now set `rs_int=0`, as the kit's own esd_v5 diodes do with the
same models, and TIA_OUT then matches the run without the diodes to the last
printed digit (1.32371 V).

**Figures.** Worst figure of each row over 0, 27 and 85 °C at the three
corners, before and after the change. Before, the TIA rows were read at EL
with TIE closed, and `we_ac` and the WE0 loop had an ideal 2 pF for the pad.
After, every row is read through WE0 with the kit's pad. Every run is
`signoff sim signoff/leaquad.toml BENCH --corner C --samples 0` with the TIA
leaves from their extracted layout and the rest schematic.

| Row | Before | After, through WE0 | Worst point after |
|---|---|---|---|
| transimpedance | 95.27 dBΩ | 95.28 dBΩ | ff_1v90_85C, 0 °C |
| bandwidth | 16.44 MHz | 17.16 MHz | ss_1v70_0C, 85 °C |
| input_impedance | 180.4 Ω | 185.1 Ω | ss_1v70_0C, 85 °C |
| input_noise | 2.99 pA/√Hz | 3.03 pA/√Hz | ff_1v90_85C, 85 °C |
| compression | 0.0905 dB | 0.0910 dB | ff_1v90_85C, 85 °C |
| supply_ripple_flo | 0.727 nA/mV | 0.549 nA/mV | ff_1v90_85C, 85 °C |
| supply_ripple_3flo | 0.711 nA/mV | 0.534 nA/mV | ss_1v70_0C, 0 °C |
| input_impedance_we | 185.4 Ω | 185.1 Ω | ss_1v70_0C, 85 °C |
| parked_current | 27.3 pA | 18.3 pA | ff_1v90_85C, 85 °C |
| boost_phase_margin | 66.4° | 58.6° | ff_1v90_85C, 85 °C |
| boost_phase_margin_pad | 59.9° | 58.6° | ff_1v90_85C, 85 °C |
| boost_phase_margin_we_pad | 58.6° | 58.6° | ff_1v90_85C, 85 °C |

The noise now counts the sense switches ahead of the OTA instead of TIE. At
ff_1v90_85C and 85 °C `noise_breakdown` gives them 0.32 pA/√Hz and the force
switches 0.002 pA/√Hz (schematic core). Before, the phase-margin row held the
electrode, the open EL and the replica loops, and the pad row 2 pF added at
EL. EL is not a pin, so that state is gone, and both rows now include WE0 on
its pad with the cartridge removed, which is the worst loop of all. `we_ac`
no longer has 2 pF on EL, and its parked current fell from 27.3 to 18.3 pA.

**Supply ripple with the pads.** The upper diode carries about 0.22 nA/mV of
VDD ripple into the held pin, and at every corner it lands nearly in
antiphase with the channel's own path through TIA_OUT, so the row reads
lower with the pads than without. With the diodes replaced by 80 fF to VSS
the same benches read 0.719, 0.769 and 0.707 nA/mV at f_LO (tt, ss, ff,
worst temperature). Should TIA_OUT's own path ever be removed, the diode's
share alone stays under 0.25 nA/mV. The five-diode pad would put about
0.175 pF on its upper rail and 1.1 nA/mV by itself, which is why it was not
taken.

| Corner | f_LO | 3 f_LO, weighted by 1/3 |
|---|---|---|
| tt_1v80_27C | 0.523 nA/mV (85 °C) | 0.485 nA/mV (85 °C) |
| ss_1v70_0C | 0.545 nA/mV (0 °C) | 0.534 nA/mV (0 °C) |
| ff_1v90_85C | 0.549 nA/mV (85 °C) | 0.470 nA/mV (85 °C) |

**Boost loop states.** `boost_loop` now breaks the main loop in three states
of the chip: WE0 selected on the Randles cell before hybridization with the
excitation at zero, WE0 selected with the cartridge removed, and the gap of a
channel change (no pin selected, TIE closed). The replica loop runs with the
main loop closed on the electrode through WE0. The gap state has the most
margin (72.4° at least, ss_1v70_0C, 0 °C) and a crossover of 58 to 84 MHz,
because EL then carries only the off switches.

**we_ac measurement.** The measurement lines of `we_ac` are in
`benches/common/we_ac_measure.ctl`, which `tests/we_ac.tcl` also runs on the
linear stand-ins `tests/cases/we_ac_known.sp` and `we_ac_no_gain.sp`. The
known answer (150.0 Ω and 63.85 pA) is checked to 1 %, and a halved parked
current failed the test in a scratch copy.

## Multiplexer rows and the VPARK buffer

Three project rows now hold the multiplexer's own parts at every corner and at
0, 27 and 85 °C, so that a mis-sized switch or buffer cannot pass on the boost
loop's gain alone. `emux_ron` reads the force path's R_on on the shipped
channel with WE0 selected, from a 1 A test current at 1 kHz into WE0 and the
drop from WE0 to EL. `vpark_loop` breaks the VPARK buffer's loop between VPARK
and its inverting input by Tian's method, on a copy of the channel in which the
multiplexer's loop is open, with cells on every parked pin and with the
cartridge removed. `startup` judges VPARK over the same last 10 µs of its run
as it judges EL. The planted fault `narrow_force_switch` draws both force
switches ten times narrower, and the R_on row catches it (917 to 1101 Ω at
ss_1v70_0C, schematic).

**Start-up bound.** A parked electrode rests at VPARK and is pulled to VCM when
it is selected, and the channel change is shown to settle from a C_DL that
starts 10 mV away from its parked level. VPARK must therefore be within 10 mV
of VCM at the end of the start-up run, and 0.15 V inside its rails. The
buffer's own offset takes at most 1.8 mV of that on nominal devices and about
6 mV at 3σ over mismatch, and the rest is left for the tail of the start-up.

**Start-up failure.** With the buffer as it was (1.7 µA tail, lvt pair of
8 µm × 1 µm, mirror of 4 µm × 4 µm), VPARK was still up to 10.4, 11.4 and 13.2 mV
off VCM over 40 to 50 µs at ss_1v70_0C and 0, 27 and 85 °C (`startup`,
schematic), while tt and ff were within 5.8 mV. VPARK lags VCM while VCM itself
settles, because the buffer in unity gain has an output resistance of about
1/gm (roughly 40 kΩ at 0.85 µA a side) and has to charge the eight parked pins
and VSHUNT through their 1 MΩ resistors. At 40 µs they drew about 0.1 µA.
Doubling the tail to 3.3 µA, with the larger pair and mirror below, brought
ss_1v70_0C to 6.0 to 7.4 mV.

**Mismatch.** `emux_park` over 20 mismatch samples at tt_1v80_27C gave VPARK −
VCM a sigma of 4.38 mV (3σ of 13.1 mV) with the old buffer, which the 10 mV
start of the channel change would not cover. Almost all of it is the pair:
the mirror at four times its area moved sigma only to 4.19 mV, while the pair
at 24 µm × 3 µm brought it to 1.93 mV.

**Parked current.** The larger pair then raised `parked_current` at tt from
15.6 to 150 pA against its 100 pA row (`we_ac`, schematic). The tail follows
VPARK's millivolts of 1 MHz ripple, and the pair's gate capacitance, to the
tail and to its well on TAIL, carries them onto VCMF and so onto VCM and EL.
Four repairs were run. Each has the 24 µm × 3 µm pair, the 8 µm × 8 µm mirror
and a 3.3 µA tail unless the table names another.

| Change | Parked current, tt (pA) | 3σ of VPARK − VCM, tt (mV) | VPARK at 40 to 50 µs, ss_1v70_0C, 85 °C (mV) |
|---|---|---|---|
| pair 16 µm × 2 µm | 69 | 7.6 | not run |
| pair's well on VDD | 57 | 5.4 | not run |
| well on VDD, park resistors of 3 MΩ | 25 | 6.3 | 11.5 |
| well on VDD, 20 pF at VPARK, 5 µA tail | 34 | 5.7 | 6.0 |

The 3 MΩ park resistors cut the ripple current into VPARK, but each pin then
follows VPARK with a time constant three times longer, and the start-up tail
grew. The last row is the design: pair of 24 µm × 3 µm with its well on VDD,
mirror of 8 µm × 8 µm, a 5 µA tail (half of the bias master, the budget that
the plan gives VPARK) and 20 pF at VPARK, which halves the ripple.

**Figures.** All are from the schematic of emux and bias with the extracted TIA
leaves, and the worst temperature is given in parentheses.

| Row | Limit | tt_1v80_27C | ss_1v70_0C | ff_1v90_85C |
|---|---|---|---|---|
| Force R_on (`emux_ron`) | ≤ 100 Ω | 66.8 Ω (85 °C) | 89.3 Ω (85 °C) | 58.1 Ω (85 °C) |
| VPARK loop margin (`vpark_loop`) | ≥ 60° | 103.0° (0 °C) | 101.9° (0 °C) | 104.8° (0 °C) |
| VPARK over 40 to 50 µs (`startup`) | ≤ 10 mV | 2.2 mV (85 °C) | 6.0 mV (85 °C) | 1.5 mV (0 °C) |
| Parked current (`we_ac`) | ≤ 100 pA | 34.1 pA (85 °C) | 25.8 pA (85 °C) | 69.2 pA (85 °C) |

At every point run the loop with the cartridge removed has the lower margin,
by less than 0.4°.
The buffer draws 4.7 µA. VPARK − VCM on nominal devices is 1.5 to 1.8 mV
(`vpark_loop`), and 1.4 mV in `emux_park`. Over 20 mismatch samples at
tt_1v80_27C (`emux_park`, seed fixed by signoff) VPARK − VCM has a mean of
0.65 mV and a sigma of 1.89 mV, so 3σ is 5.7 mV and the samples lie between
−3.3 and 4.5 mV. A C_DL started 10 mV from its parked level is therefore
beyond the 3σ offset. `supply_ripple` at ss_1v70_0C read 0.726 and 0.710 nA/mV
with the new buffer. The channel benches (`channel_admittance`,
`channel_switch` and the others) were not rerun with it.

## Channel change onto a parked cell

`channel_switch` now moves the channel from 10 kΩ + 22 pF on WE5 to the
Randles cell before hybridization on WE2. Parked, WE2 sits at VPARK through
1 MΩ, so C_DL rests at VCM − VPARK (−4.04 mV at tt_1v80_27C, −3.92 mV at
ss_1v70_0C, −7.46 mV at ff_1v90_85C). The change starts with C_DL 10 mV further
from the 0 V that it takes once selected, and the settling is counted from the
LO cycle in which SW5 falls, against a 20 µs steady reading of WE2 selected
from its own operating point. The X output then carries C_DL's recharge through
R_B, which decays with about 10 LO cycles, and at ff_1v90_85C it is the last
part to enter the band.

| Corner | Settled (LO cycles) | SW5 falls to SW2 rises | C_DL start − parked level |
|---|---|---|---|
| tt_1v80_27C | 17 | 250 ns | −10.00 mV |
| ss_1v70_0C | 15 | 250 ns | −10.00 mV |
| ff_1v90_85C | 25 | 250 ns | −10.00 mV |

The figures come from `signoff sim signoff/leaquad.toml channel_switch` at each
corner, extracted TIA leaves and the rest schematic.

**One VVP run a process.** The first version of the deck took an operating
point, set the `.ic` and ran the change, then the steady reading. libvvp runs
its design once in a process, and every analysis starts d_cosim again, so the
operating point used the logic up ("This VVP simulation has already run") and
every later analysis had a d_cosim with no ports, which signoff counts as an
error. A `reset` after the logic had run also hung ngspice in a futex (scratch
run at tt_1v80_27C). The bench is now a command that runs two ngspice
processes: the loads without the logic first (C_DL's parked level and the
steady reading), then the change alone with the `.ic` from the first run.
Both logs go to the command's output, so signoff reads them for errors as it
reads its own decks' logs.

**No `.if` in the benches.** Keeping the logic in one deck behind `.if` failed
at once. With `.if` in a deck, ngspice keeps every `.model` card, and the kit's
unused capacitor models then refer to parameters that it never defines
(crdlp1, cp1f and others), which is fatal.

**Tap cells in the flow's counts.** OpenSTA reads the routed netlist, which
holds no tap or fill cells, so a tap count taken there read 0. The flow now
counts tap and fill cells from the DEF's components and checks that the rest
are the netlist's cells (239 at the last run of `make logic-flow`).

## Low gain range

RANGE = 1 lowers the transimpedance by 20 dB for loads from 1 kΩ to 10 kΩ
read at 10 mV. Each tia_cg stage, main and replica alike, then does three
things at once. A PMOS switch (XMPX) puts XRX, 7.9 kΩ, from VDD in parallel
with R_L, which gives 7.1 kΩ. A PMOS switch in the drain of the PMOS source
(XMPS) takes the source out, so that R_L and XRX carry all of M2's current.
An NMOS switch (XMNX) adds three more sink units at EL (XM1X over XRSX),
15 µA, so that M2 carries 35 µA. TIA_OUT then sits 0.22 V to 0.27 V under VDD,
and 20 µA peak still leaves M2 15 µA at the trough. The replica switches with
the main stage, so REF_RAW keeps its DC level beside TIA_OUT in both ranges.

The PMOS source is switched in its drain and not at its gate, because a
switch in series with the gate line would put its own thermal noise on the
gate in the high range. A switch of a few kΩ into 1 pF of gate has its pole
near 30 MHz, so its 9 nV/√Hz would reach the input as about 1.4 pA/√Hz
(hand figure). In the drain the switch sits in series with a current source
and its noise does not count.

The mixers take the higher TIA_OUT level without trouble. With the input pair
at 1.68 V at ff_1v90_85C and 0 °C the low-range readings were within
0.012 % and 0.06° at every corner (`channel_low`, schematic).

**Phase margin in the low range.** The first cut lost 7° to 15° of phase
margin in the low range. At ff_1v90_85C and 0 °C the replica loop read 54.1°,
the gap state 55.3° and the pad loop 57.4° (`boost_loop_low`, schematic),
against 70.0°, 67.9° and 64.4° in the high range. With R_L at a tenth, the
swing at TIA_OUT for a given gate voltage falls by ten, and M2's Miller
capacitance at the gate falls with it, by about 0.2 pF against the OTA's
0.6 pF. The loops then cross at a higher frequency. With the extra sink
switched off as a trial, the replica read 59.1° and the pad loop 57.4°, so
the load did most of it and the extra gm2 the rest. The low range therefore
puts that capacitance back: 0.2 pF (XCCX) in series with 50.4 kΩ (XRZX), the
OTA's own zero time constant, which XMNC connects from GATE to VSS.

XMNC sits between the bottom plate of XCCX and VSS, so its gate has the whole
supply at every corner (about 430 Ω at ss_1v70_0C and 0 °C, in series with
XRZX). In the high range XMNC is open, and GATE sees the capacitance of CZX
and SWC, about 10 fF, through XRZX. XRZX is drawn at 0.35 µm to keep its own
capacitance small. The high range pays 0.3° of margin for it (59.4° to 59.1°,
pad loop at ff_1v90_85C and 85 °C) and about 1 % of input impedance at 1 MHz
(129.5 Ω to 130.9 Ω at tt_1v80_27C and 27 °C, `tia_ac`), both extracted.

The loops cross higher as VDD rises, so the two low-range margin rows run at
1.7, 1.8 and 1.9 V at every corner and at 0, 27 and 85 °C. On the drawn core
the least margin is 63.0°, the pad loop with the cartridge removed at
ss_1v70_0C, 1.9 V and 0 °C, and the replica reads 63.8° there
(`signoff sim signoff/leaquad.toml boost_loop_low`, all 27 points). At each
corner and temperature the margin moves one way from 1.7 V to 1.9 V, by 1°
at most. The high range, run the same way at the 27 points outside CI
(`boost_loop --at vdd=1.7,1.8,1.9 --at temp=0,27,85`), reads 59.07° at worst,
the pad loop at ff_1v90_85C, 1.7 V and 85 °C.

**Compensation switch at GATE.** XMNC first sat between GATE and XRZX, so
that the high range saw only the switch's junction. GATE sits near
1.1 V at ss_1v70_0C and 0 °C, and an NMOS there with its body on VSS barely
conducts, so the 0.2 pF did not switch in. Run at 1.7, 1.8 and 1.9 V on the
drawn core of that version, `boost_loop_low` missed 55° at seven of the 27
points. The worst was 48.8° (replica, ss_1v70_0C, 1.8 V, 0 °C), and ss at
0 °C read 49.9°, 48.8° and 51.1° at the three supplies, since the switch's
resistance and the higher crossover at high VDD pull against each other.
CI ran the corners at their own supply only, where the loops missed at ss at
0 °C and 27 °C and at tt at 0 °C. The other misses were at ss, 1.8 V and
1.9 V, 0 °C, at ss, 1.8 V, 27 °C (52.5°) and at tt, 1.7 V, 0 °C (52.4°).

Trials on the schematic before drawing, at ss_1v70_0C at 1.7, 1.8 and 1.9 V
and 0 °C and 27 °C, tt_1v80_27C at the three supplies and 0 °C, and
ff_1v90_85C at 1.7 and 1.9 V and 0 °C and 85 °C (`signoff sim ...
--schematic`), each the least of all four loops at those 13 points:

| Low-range compensation | Low range | High range |
|---|---|---|
| XMNC at GATE, XRZX 1.41 µm by 218 µm (before) | 45.9° | 62.1° |
| XMNC at VSS, the same XRZX | 61.5° | 60.9° |
| XMNC at VSS, 0.2 pF alone with no XRZX | 52.3° | not run |
| XMNC at VSS, XRZX 0.69 µm by 106 µm | 61.8° | 61.8° |
| XMNC at VSS, XRZX 0.35 µm by 49.7 µm (the design) | 62.2° | 62.0° |

The resistor matters in the low range, where it gives the zero that a bare
capacitor lacks, and its width in the high range, where its capacitance hangs
on GATE. At the worst points the extracted core reads 0.8° to 1.6° more than
the schematic in the low range, and 2.9° less in the high range (59.1°
against 62.0°).

**Schematic figures of the first cut**, each worst over the corner's three
temperatures where the bench runs them (`signoff sim ... --schematic`):

| Figure | tt_1v80_27C | ss_1v70_0C | ff_1v90_85C | Bench |
|---|---|---|---|---|
| Transimpedance at 1 MHz (dBΩ) | 77.40 | 78.37 to 78.75 | 75.97 to 76.36 | `tia_ac_low` |
| Input impedance at WE0 (Ω) | 47.6 | 90.2 | 55.5 | `tia_ac_low` |
| TIA compression at 10 µA (dB) | −0.0002 | | −0.0002 | `tia_range_low` |
| 1 dB point (µA) | | | 53.8 | `tia_range_low` |
| Channel compression at 10 µA (dB) | 0.0048 | 0.0053 | 0.0046 | `channel_low` |
| 1 kΩ + 220 pF, \|Y\| and phase error | 0.077 %, 0.052° | 0.074 %, 0.056° | 0.077 %, 0.042° | `channel_low` |
| 1.5, 4.7, 10 kΩ, worst error | 0.010 %, 0.027° | 0.012 %, 0.058° | 0.009 %, 0.021° | `channel_low` |
| Supply (µA) | 204.8 | 203.3 | 206.8 | `channel_low` |
| Range change (LO cycles) | 16 | | | `channel_switch` |

The 1 dB point is well beyond the 20 µA that the low range needs, because a
common-gate stage passes the input current whole until M2 cuts off, and only
then clips. At 40 µA peak the compression is still 0.066 dB at ff_1v90_85C.

**Range change.** The channel change deck goes on after the change to WE2: a
third SPI frame at 132 µs keeps SEL and sets RANGE, and the count runs from
the LO cycle in which the range line rises against a steady reading of the
Randles cell in the low range, over the 112 cycles that follow. The range
line's edge comes from the logic in Icarus. PB_SRC and NB_SINK see the
switched devices' gate charge change when the PMOS source and the extra sink
go in or out, and recover with the 1 MΩ filters in a few µs. CI runs the range
change at tt_1v80_27C only, because it doubles the record. With the
compensation switch at VSS, one run at each corner with the range change on
(a copy of `benches/channel_switch.tcl` that takes it at every corner, drawn
core) gave 16, 20 and 13 LO cycles at tt_1v80_27C, ss_1v70_0C and
ff_1v90_85C, and the channel change 15, 17 and 19 cycles. The run at
tt_1v80_27C took 1872 CPU-seconds on the machine that made it, beyond the
bench's 30-minute time-out there.
