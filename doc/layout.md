# Layout of the TIA core leaves

tia_cg and boost_ota are the two drawn leaves of the TIA core. Each one has a
short Magic Tcl script in `layout/` that calls the kit's device generators
(`sky130::..._draw` merged over the matching `..._defaults`), places the
devices, draws the well and substrate rings with the kit's ring procedures,
routes by explicit rectangles and via stacks, and labels every port on metal
in the top cell. tia_core stays a netlist above them, with the main and
replica instances, the replica's 2 pF, the VCM decoupling and the estimated
wires between the leaves. The main and replica stages are instances of the
same drawn cells, so they match by construction. The bias block is drawn the
same way, as one cell of its own beside the core.

```
make layout       # build/gds/CELL.gds for tia_cg, boost_ota and bias
make layout-png   # doc/CELL_layout.png from the built GDS
signoff extract signoff/tia_core.toml tia_cg boost_ota bias   # quick LVS and build/extracted/CELL.spice
signoff run signoff/tia_core.toml                       # DRC, LVS, the input impedance row and the planted fault
```

Nothing under `build/` is committed. The PNG files in `doc/` are made by
`scripts/layout_png.py` (KLayout, through `$PYTHON_EXE`) and are committed
with it.

## Sizes and units

Every size is a named value at the top of its script, copied from the
schematic, so a change to the schematic is one edit in the script. MOSFET
sizes are given per finger. The ratioed devices are whole numbers of the bias
block's unit fingers:

| Device | Drawn | Unit |
|---|---|---|
| XMP (tia_cg) | 8 fingers of 10 µm, l = 4 µm | PMOS master finger |
| XMT (boost_ota) | 12 fingers of 10 µm, l = 4 µm | PMOS master finger |
| XM1 (tia_cg) | 4 fingers of 9 µm, l = 8 µm | bias diode finger |

Resistors are res_high_po at the kit's 1.41 µm width, drawn as one snake
each. Magic extracts a 1.41 µm snake as nx·l + 1.2 − 0.93·(nx − 1) µm, so the
scripts draw each stripe to make the extracted length equal the schematic's
(XRL reads 309.33 µm against 309.3 µm). The schematics keep one resistor each.

The floorplan keeps a 27.5 µm square for XCC (about 1.5 pF), so the
compensation can change without a new floorplan, and the script stops with an
error for a larger one. XCC is drawn at 17.1 µm (0.6 pF) and XRZ at 72 µm. A
trial with XCC at 27.4 µm and XRZ at 95 µm passed Magic's and KLayout's DRC.

## boost_ota

![boost_ota](boost_ota_layout.png)

The tail XMT sits across the top in its own VDD well. Below it, on the left,
are the input pair, the mirror and the mirror's degeneration resistors XRC and
XRD. On the right are XCC and, under it, XRZ.

The input pair is one row of 26 fingers (8 µm, l = 0.5 µm) in a well of its
own tied to TAIL. The 24 active fingers are 12 units of two fingers that
share a drain, in the order A B B A A B B A A B B A (A is XMA, B is XMB), with
a dummy finger at each end whose gate, source and drain are all on TAIL.
Sources are on TAIL between the units. XMA's gates are tapped from the top
contacts (INP) and XMB's from the bottom ones (INN).

The mirror is a row of single-finger NMOS units, C D D C with a dummy at each
end (C is XMC, D is XMD). Each unit is its own diffusion, because XMC and XMD
have separate sources (SC, SD), and the dummies are tied to VSS through the
ring. MIR also takes the four gates, which are joined by one bar.

The patterns follow the nf of the named sizes: the pair takes nf in fours and
the mirror nf in twos.

## tia_cg

![tia_cg](tia_cg_layout.png)

The bottom row holds XRS, then XM1 and XM2 side by side on one centre line,
so the EL bus runs straight from XM1's drains to XM2's sources. XMP is above
them in its VDD well, and XRL is on the right. Every NMOS and resistor sits in
a substrate ring, which is VSS.

## bias

![bias](bias_layout.png)

The devices form a column on the left and the MIMs a block of five columns on
the right. At the top of the device column is the PMOS row in its VDD well.
Below it are the NMOS diodes over their degeneration resistors in one
substrate ring, and along the bottom the filter and divider resistors. Four
of those (XRV_TOP, XRV_BOT, XRF_V, XRF_N) are in a substrate ring, and XRF_T
and XRF_S are in an n-well tied to VDD. PB and VDD come down in two metal3
lanes between the device column and the MIMs.

The ratioed devices are two matched groups, each in one row:

| Group | Order, left to right | Unit |
|---|---|---|
| NMOS diodes XMNV (V), XMN0 (A), XMN1 (B) | dummy V A B B A V dummy | one finger of 9 µm, l = 8 µm, each on its own diffusion |
| Their degeneration resistors | XRSVA XRS0A XRS1A XRS1B XRS0B XRSVB, under the diodes | 1.41 µm × 32 µm, four stripes |
| PMOS master XMP0 (A) and its copies XMPV (B), XMPI (C), XMPQ (D) | dummy A B B C C D D A A D D B B C C A A C C D D B B A dummy | finger of 10 µm, l = 4 µm |

The NMOS row is a one-dimensional common centroid. The left half has its
sources on the left and the right half is mirrored, so the three source
buses and the three mid-point buses of the resistor pairs run in the channel
between the diodes and the resistors. In the PMOS row every pair of fingers
shares a drain, and with three two-finger units per device no order puts four
devices on one centroid. The row therefore starts and ends on a drain of XMP0
that serves a single finger. Every device then has its centroid on the centre
of the row, XMPI and XMPQ are mirror images of each other, and XMPV is
symmetric about the centre. The two end dummies have gate, source and drain on
PB, so LVS drops them.

The filter and divider resistors are 0.35 µm snakes. Magic extracts a
0.35 µm snake of two or more stripes as nx·l − 4.16 + 0.13·(nx − 1) µm (found
by extracting snakes of 2 to 31 stripes), and `snake_stripe` in
`layout/draw.tcl` uses that formula for this width. The 1 MΩ filters read
1026.11 µm against 1026 µm. The MIMs are columns of the kit's units, which
may not exceed 30 µm. Each 5 pF MIM is three 28.8 µm units (5.04 pF at
typical, as the former 50 µm square), and XCV is two columns of three 28.5 µm
units (9.88 pF against 9.85 pF for the 70 µm square). The schematic gives the
same units with `m`. The bottom plates of XCF_S and XCF_T are on VDD and join
the VDD line above the block on metal4, while those of XCF_N and XCV drop on
metal3 to the VSS line along the bottom. The top plates take their lines
under the block on metal4.

## Ports

Labels are on metal2 unless the table says otherwise.

| Cell | Port | Layer |
|---|---|---|
| tia_cg | EL, GATE, OUT, VDD, NB_SINK, PB_SRC | metal2 |
| tia_cg | VSS | metal1 |
| boost_ota | OUT, VDD, PB_TAIL | metal2 |
| boost_ota | INP, INN | metal3 |
| boost_ota | VSS | metal1 |
| bias | VDD, PB, IMIX_I, IMIX_Q | metal2 |
| bias | IBIAS, VSS | metal3 |
| bias | NB_SINK, PB_SRC, PB_TAIL, VCM | metal4 |

## Results

DRC reports no errors on any of the three leaves, and LVS matches, in `signoff run
signoff/tia_core.toml`, which ends in SIGNOFF PASS. DRC runs two decks on each
leaf: the kit's KLayout deck (`sky130A_mr.drc` with its front-end, back-end and
off-grid rules) and Magic's `drc(full)` style. Antenna rules are not run.
Density rules run only on cells marked `density = true` in the configuration,
and none of them is, so the leaves are not checked for density (`signoff run
signoff/tia_core.toml --only drc` prints both notes). The planted fault `tests/faults/pair_finger_on_tail.patch` fails
LVS of boost_ota.

| Cell | Area | Width × height |
|---|---|---|
| tia_cg | 2526 µm² | 77.8 µm × 32.5 µm |
| boost_ota | 4170 µm² | 57.5 µm × 72.5 µm |
| bias | 27394 µm² | 280.4 µm × 97.7 µm |

Wiring capacitance of the nets that matter, from `signoff extract` (Magic,
capacitance only, one instance of each leaf):

| Net | Leaf net | Total | To VSS | Largest other parts |
|---|---|---|---|---|
| EL | tia_cg EL | 12.5 fF | 1.9 fF | 4.8 fF to NB_SINK, 3.7 fF to OUT |
| EL | boost_ota INN | 15.5 fF | 1.0 fF | 7.2 fF to TAIL, 4.6 fF to OUT |
| TIA_OUT | tia_cg OUT | 22.2 fF | 3.2 fF | 8.9 fF to PB_SRC, 5.0 fF to VDD |
| boost output | boost_ota OUT | 28.1 fF | 5.1 fF | 11.9 fF to TAIL, 4.6 fF to INN |
| boost output | tia_cg GATE | 3.7 fF | 1.3 fF | 1.3 fF to OUT |
| CZ | boost_ota CZ | 30.1 fF | 30.1 fF | beside XCC's 0.6 pF |

The 28 fF at EL is small against the 2 pF of wiring, and TIA_OUT's 3.2 fF to
VSS is a small part of its 160 fF budget for supply rejection. The boost
output, GATE and CZ add about 60 fF to the compensation, which lowers the OTA
gain at 1 MHz and raises the input impedance by about 10 Ω at typical. Most of
the boost output's share is the coupling between the pair's drain and source
stripes (OUT to TAIL), which the common-centroid row needs.

Schematic leaves against extracted leaves, the worst figure at the three
corners and 0, 27 and 85 °C (`signoff sim --schematic` against CI's `signoff
run`):

| Figure | Bench | Schematic | Extracted | Where |
|---|---|---|---|---|
| Transimpedance at 1 MHz | tia_ac | 95.4 dBΩ | 95.3 dBΩ | ff, 0 °C |
| −3 dB bandwidth | tia_ac | 18.1 MHz | 16.1 MHz | ss, 85 °C |
| Input impedance at 1 MHz | tia_ac | 166 Ω | 180 Ω | ss, 85 °C |
| Input noise at 1 MHz | tia_noise | 2.98 pA/√Hz | 2.98 pA/√Hz | ff, 85 °C |
| Boost-loop phase margin, three loops | boost_loop | 68.8° | 66.4° | tt, 0 °C |
| Boost-loop phase margin, 2 pF pad at EL | boost_loop | 64.0° | 61.3° | ff, 85 °C |
| VDD ripple at f_LO | supply_ripple | 0.67 nA/mV | 0.72 nA/mV | ss, 85 °C |

The schematic runs have no wire estimates inside the leaves, which were
removed when the leaves were drawn. On the extracted leaves, the input
impedance row of `signoff/tia_core.toml` (bench core_zin, every corner at 0,
27 and 85 °C) is at most 180 Ω, at ss_1v70_0C and 85 °C.

### bias against its schematic

The extracted bias (`signoff extract signoff/tia_core.toml bias`) replaces the
schematic's wire estimates and its two hand-typed bottom-plate capacitors. Its
nets carry the following capacitance besides the devices:

| Net | To VDD | To VSS | Estimate it replaces, to VSS |
|---|---|---|---|
| PB | 77.0 fF | 18.2 fF | 30 fF |
| PB_SRC | 221.5 fF | 7.6 fF | 3 fF |
| PB_TAIL | 224.1 fF | 4.9 fF | 20 fF |
| NB_SINK | 2.8 fF | 227.0 fF | 20 fF |
| VCM | 0 | 460.0 fF | 20 fF |
| IBIAS | 0.1 fF | 14.3 fF | 10 fF |
| IMIX_I, IMIX_Q | 3.9 fF, 4.5 fF | 0, 1.2 fF | 30 fF each |

The 0.22 pF between the plates of each 5 pF column (0.46 pF for XCV) is the
metal4 strap over the metal3 bottom plate, which Magic extracts in parallel
with the kit's MIM model. The extracted filter capacitors are therefore about
4.5 % above the drawn ones. We expect the silicon to be near the drawn value,
because the MIM's top plate lies between the strap and the bottom plate.
The estimates also stood for the runs from bias to the blocks it feeds, which
are now in no netlist.

The two VDD bottom plates do appear in the extraction. VDD has 438 fF to VSS.
A trial copy of the layout without XCF_S and XCF_T, extracted by Magic with
the same commands, has 359 fF, so the two plates carry 79 fF, or 39.5 fF
each, which is the value of the hand-typed lines they replace.

Before and after drawing the bias block, at tt_1v80_27C (`signoff sim
signoff/leaquad.toml BENCH --corner tt_1v80_27C --samples 0`). "Before" runs
the tree at commit 1d0fa49, with the schematic bias and its estimates, "drawn" runs the
extracted bias, and "schematic" runs every leaf from its schematic
(`--schematic`). Each cell gives the figure at 27 °C and, in parentheses, the
worst of 0, 27 and 85 °C.

| Figure | Bench | Before | Drawn | Schematic |
|---|---|---|---|---|
| VDD ripple at f_LO | supply_ripple | 0.506 (0.511) nA/mV | 0.491 (0.496) nA/mV | 0.398 (0.406) nA/mV |
| VDD ripple at 3 f_LO, weighted | supply_ripple | 0.466 (0.481) nA/mV | 0.459 (0.474) nA/mV | 0.396 (0.409) nA/mV |
| Transimpedance at 1 MHz | tia_ac | 96.75 (96.63) dBΩ | 96.76 (96.64) dBΩ | 96.85 (96.74) dBΩ |
| −3 dB bandwidth | tia_ac | 21.44 (19.95) MHz | 21.45 (19.95) MHz | 23.23 (21.56) MHz |
| Input impedance at 1 MHz | tia_ac | 125.7 (158.4) Ω | 125.7 (158.3) Ω | 115.2 (145.5) Ω |

The worst temperature is 85 °C in every row except the transimpedance
(0 °C). The drawn bias leaves the TIA unchanged and lowers the ripple a
little, and we have not split that gain between the PB wiring (now mostly to
VDD) and the larger PB_SRC capacitance.
