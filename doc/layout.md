# Layout of the TIA core

The TIA core is drawn as one cell, tia_core, which places two drawn leaves,
tia_cg and boost_ota, twice each. Every cell has a short Magic Tcl script in
`layout/` that calls the kit's device generators (`sky130::..._draw` merged
over the matching `..._defaults`), places the devices, draws the well and
substrate rings with the kit's ring procedures, routes by explicit rectangles
and via stacks, and labels every port on metal in the top cell. The main and
replica stages are instances of the same drawn leaves, so they match by
construction. Each leaf script also writes the places of its port labels to
`build/gds/CELL.ports`, and the tia_core script reads the leaves' GDS and those
places, so a leaf can change size without a new tia_core script. The bias
block is drawn the same way, as one cell of its own beside the core.

```
make layout       # build/gds/CELL.gds for tia_cg, boost_ota, tia_core and bias
make layout-png   # doc/CELL_layout.png from the built GDS
signoff extract signoff/tia_core.toml tia_core bias   # quick LVS and build/extracted/CELL.spice
signoff run signoff/tia_core.toml                # DRC, LVS, the input impedance row and the planted fault
```

Nothing under `build/` is committed. The PNG files in `doc/` are made by
`scripts/layout_png.py` (KLayout, through `$PYTHON_EXE`) and are committed
with it. Both configurations list tia_core and not its leaves, because a
listed parent hides its children's layout. The leaves are checked inside it.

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
| XM1X (tia_cg) | 3 fingers of 9 µm, l = 8 µm | bias diode finger |

Resistors are res_high_po at the kit's 1.41 µm width, drawn as one snake
each, except XRZX in tia_cg, which is 0.35 µm wide. Magic extracts a 1.41 µm
snake as nx·l + 1.2 − 0.93·(nx − 1) µm, so the scripts draw each stripe to
make the extracted length equal the schematic's (XRL reads 323.01 µm against
323 µm). The 0.35 µm snakes follow the formula given under bias below (XRZX
reads 49.71 µm against 49.7 µm). The schematics keep one resistor each.

The floorplan keeps a 27.5 µm square for XCC (about 1.5 pF), so the
compensation can change without a new floorplan, and the script stops with an
error for a larger one. XCC is drawn at 17.1 µm (0.6 pF) and XRZ at 72 µm. A
trial with XCC at 27.4 µm and XRZ at 95 µm passed Magic's and KLayout's DRC.

The two 2 pF capacitors of tia_core are arrays of four 15.6 µm MIM units
(0.499 pF each, 1.99 pF together), written in the schematic as one device
with m = 4. The kit's MIM generator stops at 30 µm a side, so the earlier
single 31 µm square could not be drawn.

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

OUT is labelled on the metal3 lane between the columns, where tia_core takes
it up to metal4, and VDD at the right-hand end of its bus.

## tia_cg

![tia_cg](tia_cg_layout.png)

The bottom row holds XRS and XRSX in one substrate ring, then XMNX, XM1X, XM1
and XM2 side by side on one centre line. XM1X sits against XM1, so the seven
sink fingers share one gradient, and the EL bus runs from XMNX's drain over
XM1X to XM1's drains and XM2's sources. XCCX, the 0.2 pF of the low-range
compensation, lies over XRS and XRSX, where there is no other metal3. XMP is
above, in a VDD well, with the two PMOS switches on its right: XMPS takes
XMP's drains (SRC_D) to OUT, and XMPX above it connects VDD to XRX. XRX and
XRL share the ring on the right, and XRX's OUT end joins XRL's at the bottom.

XMNC and XRZX have a ring of their own on the top left. XMNC sits at its
left-hand end above XCCX, and its drain takes XCCX's bottom plate (SWC) on
metal3. Its source is strapped on metal1 to the VSS ring below, because a
source fed only through the substrate counts as open in LVS. XRZX sits at the
right-hand end, so that its GATE end reaches the GATE track beside the free
column, and its other end (CZX) runs on metal4 to XCCX's top plate. Between
that ring and XMP's well the free column is left, where tia_core taps EL, GATE
and RANGE.

At l = 0.15 µm the generator staggers the gate contacts of a two-finger
device, one above finger 1 and one below finger 0, so each of the three
switches has a metal1 loop round one side that joins the two.

## tia_core

![tia_core](tia_core_layout.png)

The main half is on the left and the replica half is its mirror image about
the centre line. Each half has tia_cg at the bottom, boost_ota above the
right part of it and a MIM array above the left part, beside the OTA's
inputs: XCVCM on the main side and XCEL_R on the replica side. XM2, XRL and
the OTA outputs of both halves face each other across the centre. The mirror
gives both stages the same wiring and cancels any gradient that is symmetric
about the centre line, such as heat from a block placed on it. A linear
gradient across the line is not cancelled, and it shows as an offset between
TIA_OUT and REF_RAW.

A channel 11 µm high between the stages and the OTAs carries the lines that
join the halves. Heights are above the top of the stages:

| Line | Layer | Height |
|---|---|---|
| VSS | metal1 | 0.4 µm |
| ends of GATE, GATE_R (metal3), BOOST, BOOST_R, SENSE and the EL_R jog (metal4) | | 1.0 to 1.5 µm |
| VCM | metal3 | 2.5 µm |
| RANGE_B | metal3 | 3.5 µm |
| RANGE | metal3 | 4.5 µm |
| PB_SRC, over a 2.4 µm VDD strip on metal2 | metal3 | 9.0 µm |

The stages reach the channel lines on metal2 (PB_SRC, RANGE_B, RANGE) and
metal3 (GATE, EL_R). The OTA inputs leave on metal3 and turn down on metal4
just outside the OTA, the outer riser being VCM on the main side and EL_R on
the replica side, which takes the MIM array. EL_R runs from the replica
stage's EL bus up the free column, then on metal4 to that riser. PB_TAIL
joins the two OTAs above them, and NB_SINK (metal2) and VSS (metal1) run below
the stages. VDD joins both stages' and both OTAs' VDD buses on metal4 and
runs up the centre. The VSS lines below the stages and in the channel are
joined at both outer edges. Each leaf's VSS tie is on one of them, and the
leaves' other substrate rings reach VSS through the substrate, as they do in
the leaves themselves.

The range inverter (XMRP over XMRN) sits in the 10 µm gap between the stages
at the centre, below the stages' VDD line, with RANGE and RANGE_B going up to
the channel on metal2.

Each MIM array is two columns of two units. The bottom plates share one
metal3 sheet, which is on VSS through a metal1 drop to the channel's VSS
line. The top plates are joined by a metal4 column over each column of top
plates and one metal4 bar between the rows, which is clear of the units' own
bottom-plate contacts along their right edge.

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

| Cell | Port | Layer | Place |
|---|---|---|---|
| tia_cg | EL, GATE, OUT, VDD, NB_SINK, PB_SRC, RANGE, RANGE_B | metal2 | |
| tia_cg | VSS | metal1 | |
| boost_ota | VDD, PB_TAIL | metal2 | |
| boost_ota | OUT, INP, INN | metal3 | |
| boost_ota | VSS | metal1 | |
| tia_core | EL, TIA_OUT, REF_RAW | metal3 | bottom edge |
| tia_core | NB_SINK | metal2 | below the stages |
| tia_core | VSS | metal1 | below the stages |
| tia_core | GATE, GATE_R | metal3 | foot of the channel |
| tia_core | SENSE, BOOST, BOOST_R | metal4 | foot of the channel |
| tia_core | VCM, RANGE, PB_SRC | metal3 | channel |
| tia_core | PB_TAIL | metal3 | above the OTAs |
| tia_core | VDD | metal4 | centre |
| bias | VDD, PB, IMIX_I, IMIX_Q | metal2 | |
| bias | IBIAS, VSS | metal3 | |
| bias | NB_SINK, PB_SRC, PB_TAIL, VCM | metal4 | |

## Results

DRC reports no errors and LVS matches on tia_core (50 devices, 15 ports) and
on bias in
`signoff run signoff/tia_core.toml`, which ends in SIGNOFF PASS. DRC runs two
decks: the kit's KLayout deck (`sky130A_mr.drc` with its front-end, back-end
and off-grid rules) and Magic's `drc(full)` style. Antenna rules are not run,
and density rules run only on cells marked `density = true`, which neither
cell is. The planted fault `tests/faults/pair_finger_on_tail.patch` still fails
LVS, now of tia_core.

| Cell | Area | Width × height |
|---|---|---|
| tia_core | 31800 µm² | 260.8 µm × 121.9 µm |
| tia_cg | 4155 µm² | 123.6 µm × 33.6 µm |
| boost_ota | 4170 µm² | 57.5 µm × 72.5 µm |
| bias | 27394 µm² | 280.4 µm × 97.7 µm |

The areas are signoff's `CELL.area_um2`, the box of each cell. The leaves'
figures are the boxes of their GDS (KLayout), since they are no longer listed on their own.

Wiring capacitance of the nets that matter, from `signoff extract
signoff/tia_core.toml tia_core` (Magic, capacitance only):

| Net | Total | To VSS | Largest other parts |
|---|---|---|---|
| EL | 19.9 fF | 2.9 fF | 7.1 fF to NB_SINK, 3.7 fF to TIA_OUT |
| SENSE | 21.1 fF | 3.4 fF | 7.3 fF to the OTA tail, 4.9 fF to VCM |
| TIA_OUT | 13.2 fF | 4.3 fF | 3.7 fF to EL, 1.3 fF to GATE |
| REF_RAW | 13.2 fF | 4.3 fF | 3.7 fF to EL_R, 1.3 fF to GATE_R |
| GATE | 12.4 fF | 5.2 fF | 3.8 fF to RANGE, 1.4 fF to EL |
| BOOST | 29.6 fF | 5.9 fF | 11.9 fF to the OTA tail, 4.6 fF to SENSE |
| EL_R | 147 fF | 112 fF | beside XCEL_R's 1.99 pF |
| VCM | 163 fF | 119 fF | beside XCVCM's 1.99 pF |
| PB_SRC | 91 fF | 13.4 fF | 55.5 fF to VDD, 8.6 fF to each SRC_D |

Most of the 112 fF and 119 fF is the metal4 over the MIM top plates, which
Magic counts against the bottom plate (about 0.12 fF/µm² of unit area), and
the simulations keep it. TIA_OUT and REF_RAW now see less than the leaf's
22 fF of the first layout, because XMPS puts XMP's drains on SRC_D. PB_SRC's
13.4 fF to VSS is what sets the supply ripple row (design notes, Supply ripple
with the drawn core).

Schematic against extracted tia_core, from `signoff sim` on this tree with
`--samples 0` at the corner shown. The schematic column adds `--schematic`,
which takes ip/tia_core.spice with no wire loads. The worst core_zin figure
is from `signoff run signoff/tia_core.toml`.

| Figure | Bench | Corner | Schematic | Extracted |
|---|---|---|---|---|
| Transimpedance at 1 MHz, 27 °C | tia_ac | tt_1v80_27C | 97.23 dBΩ | 97.13 dBΩ |
| −3 dB bandwidth, 27 °C | tia_ac | tt_1v80_27C | 21.1 MHz | 18.9 MHz |
| Input impedance at 1 MHz, 27 °C | tia_ac | tt_1v80_27C | 118 Ω | 131 Ω |
| Input impedance at EL, no pin selected, 85 °C | core_zin | tt_1v80_27C | 146 Ω | 161 Ω |
| The same, worst of the three corners | core_zin | ss_1v70_0C, 85 °C | | 188 Ω |
| Boost-loop phase margin, worst loop (WE0 on the pad), 85 °C | boost_loop | ff_1v90_85C | 62.0° | 59.1° |
| VDD ripple at f_LO, worst of 0, 27 and 85 °C | supply_ripple | tt_1v80_27C | 0.44 nA/mV | 0.76 nA/mV |
| VDD ripple at 3 f_LO, weighted by 1/3, the same | supply_ripple | tt_1v80_27C | 0.43 nA/mV | 0.57 nA/mV |
| Low-range transimpedance at 1 MHz, 27 °C | tia_ac_low | tt_1v80_27C | 77.44 dBΩ | 77.44 dBΩ |
| Low-range input impedance at 1 MHz, 27 °C | tia_ac_low | tt_1v80_27C | 59.0 Ω | 64.4 Ω |
| Low-range bandwidth, 27 °C | tia_ac_low | tt_1v80_27C | 75.4 MHz | 65.0 MHz |

The extracted supply ripple at all three corners is at most 0.78 nA/mV, at
ff_1v90_85C and 0 °C (CI), against the limit of 1 nA/mV.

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
