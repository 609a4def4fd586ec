Design review findings
======================

The review had three rounds. First the plan of the channel was read against the
specification before any circuit existed, with hand calculations from the
SKY130 model cards and no simulation (R1 to R9). Then the first cut on
transistors was simulated one corner at a time, its netlists, benches and
waveforms were read, and the revised plan was read once more (R10 to R15).
Last, the channel with its drawn core and its model was read side by side by a
designer, an audit of the model, tests and documents, and a new user of the
README, and the plan for the multiplexer, the low range and the on-chip
excitation was read once (R16 to R30). Then the landed multiplexer and logic
were read by a designer, an audit that made slips in a scratch copy, and a
profile of CI's CPU time, and the plan's revision was read once more (R31 to
R45). Rows that concern parts not built yet say so, and those parts are listed
under keys of their own in ``signoff/pending``.
Each finding was shown with a concrete failing case. The table keeps the case,
how serious it is, what the design does about it, and the run that shows it
closed. A run named here is a bench in ``signoff/leaquad.toml`` or
``signoff/tia_core.toml``; "every corner" means the three corners of the
locked limits, and "0, 27 and 85 °C" means each of them at those temperatures
as well.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - M2 at 10 µA asks for gm/I_D above the weak-inversion ceiling, so at
       85 °C gm2 falls to about 0.25 mS and Z_in reaches about 320 Ω.
       Widening the boost bandwidth alone leaves about 52° of phase margin
       with the cartridge removed.
     - serious
     - M2 runs at about 20 µA, with a PMOS source at TIA_OUT carrying what
       R_L does not. Budgets are taken at 85 °C with the cartridge removed
       (Z_in at most 150 Ω, phase margin at least 60°).
     - ``tia_ac`` and ``boost_loop`` at 0, 27 and 85 °C at every corner;
       ``boost_loop`` prints the main loop with the electrode, the main loop
       with only the 2 pF wiring, and the replica loop.
   * - R2
     - At ss, 1.7 V, 0 °C with res high, 10 µA in R_L put TIA_OUT at 0.91 V
       and the mixer tails fell into triode on every negative half-cycle,
       so calibration (3.0 µA) and test (2.4 µA) saw different clipping.
     - serious
     - R_L carries about 7 µA, so TIA_OUT stays at 1.15 V or more, and the
       mixer stack is sized over the whole TIA_OUT range.
     - ``channel_compression`` (at most 0.1 dB at 3 µA against 0.3 µA
       through the mixers, every corner) and ``channel_admittance`` at
       ss_1v70_0C.
   * - R3
     - With LOQ lagging LOI the non-inverting TIA gives V_Y proportional to
       −sin φ, so 10 kΩ + 22 pF (+35.9°) reads −35.9°. A resistor
       calibration cannot undo it, and the Randles cell's 1.8° hides it.
     - serious
     - LOQ leads LOI by 90°, fixed in the port table and in the LO fixture.
     - ``channel_admittance`` (capacitive load, known positive phase) at
       every corner; the |Y| script's test with a flipped phase sign.
   * - R4
     - A resistor calibration removes a series Z_in exactly only for a
       resistive load. The inductive Z_in gives +1.3 % of |Y| error at
       222 Ω, and compression near 1 dB adds up to 5.7 % between the
       3.0 µA calibration and the 2.4 µA test current.
     - serious
     - Z_in target of 150 Ω at 85 °C, TIA and channel compression held to
       0.1 dB at 3 µA, and an admittance line in the budget.
     - ``channel_admittance`` at every corner and over 8 mismatch samples;
       ``channel_compression``.
   * - R5
     - The 2·f_LO ripple before filtering is two thirds of the DC value, so
       point by point neither output ever stays within 0.5 % (V_Y, about
       12 % of |V| for the Randles cell, keeps 10 % of its own value).
     - serious
     - ``settle_cycles`` counts LO cycles on whole-cycle averages of V_X and
       V_Y, with the band at 0.5 % of the final sqrt(V_X² + V_Y²).
     - ``channel_tt`` (row ``randles_settling``); the settling measurement
       has its own known-answer test with a known ripple.
   * - R6
     - res_high_po rises with temperature, so res high is +12 % at 0 °C but
       +17.5 % at 85 °C. A lock with res high only cold and res low only hot
       missed the worst resistor at each end.
     - minor
     - The TIA rows run at 0, 27 and 85 °C at every corner. With R_L
       carrying 7 µA its drop moves by only about ±80 mV.
     - The locked TIA rows at 0, 27 and 85 °C.
   * - R7
     - A railed boost OTA with EL below VCM is a valid DC solution, a failed
       operating point silently becomes a short transient one, and an ideal
       IBIAS pushes current at VDD = 0. "Reached" had no criterion.
     - serious
     - ``start_ok`` is 1 only when EL is within 5 mV of VCM and each boost
       output is 0.15 V inside its rails, for both loops, after a supply
       ramp with IBIAS from a mirror that ramps with VDD. Every bench
       prints its operating point and stops with an error out of window or
       after a transient operating point.
     - ``startup`` at 0, 27 and 85 °C at every corner; the operating-point
       proof in every channel and TIA bench; the planted fault
       ``tests/faults/swap_boost_inputs.patch``, which ``startup`` must
       catch.
   * - R8
     - Built from kit devices, the 10 kΩ + 22 pF load would read 6.8 % and
       5.9° off at ss and 0 °C with a perfect channel.
     - minor
     - The electrode, calibration resistor, test load and ADC load are ideal
       elements at nominal values, and every reference answer comes from
       those values.
     - The bench fixtures in ``benches/fixtures``.
   * - R9
     - A 4 µA-per-side OTA gives 1.6 to 1.9 pA/√Hz at 85 °C over 10 kΩ, and
       M1's flicker noise is 2 pA/√Hz at L = 2 µm.
     - minor
     - About 20 µA per OTA, M1 with L of 8 µm or more, VCM decoupled at the
       OTA inputs, and the PMOS source counted in the noise budget (target
       3 pA/√Hz at 85 °C). The 2 pA/√Hz stretch row may stay unmet.
     - ``tia_noise`` at 0, 27 and 85 °C at every corner.
   * - R10
     - REF was the replica after a 57 kHz low-pass to VSS, while R_L and the
       PMOS source tie TIA_OUT to VDD. With AC on VDD at tt, 1 mV of ripple
       at f_LO read as 15 nA at the input, half a percent of the
       calibration current.
     - serious
     - The reference filter's capacitor returns to VDD, so REF follows VDD
       at f_LO as TIA_OUT does. The gate-line filters sit beside the TIA
       core and the PMOS line's resistors lie over VDD, so the PMOS source
       adds no ripple of its own. What remains is TIA_OUT's capacitance to
       VSS, held near 100 fF.
     - ``supply_ripple`` (project rows ``supply_ripple_flo`` and
       ``supply_ripple_3flo``, at most 1 nA per mV at f_LO and at 3·f_LO
       weighted by 1/3, every corner at 0, 27 and 85 °C).
   * - R11
     - With the cartridge removed and 1.5 pF of pad capacitance added at EL,
       the main loop kept only 55° at ff_1v90_85C, and 49° with 3 pF. A pad
       with its ESD diodes and the drawn core add this much.
     - serious
     - The compensation zero moves to about 16 MHz (16.9 kΩ, 0.6 pF), below
       the EL pole with 4 pF at EL, at a cost of about 20 Ω of input
       impedance.
     - ``boost_loop``, which reads the main loop with 2 pF of pad and ESD
       capacitance added at EL (project row ``boost_phase_margin_pad``,
       at least 55°, every corner at 0, 27 and 85 °C).
   * - R12
     - At each LO crossing both quad gates sit near VDD/2 and the mixer input
       pair falls into triode, with the Q mixer crossing at the in-phase
       signal's peak. TIA_OUT showed 55 mV glitches at ff, and with 20 ns
       LO edges the admittance error at tt grew from 0.93 % to 1.17 %.
     - serious
     - An LO buffer inside the IP drives each quad with overlapping-high
       gates, so both quad gates stay near VDD through every transfer. The
       LO input is specified for edges from 5 ns to 20 ns.
     - The ``mixer_lo`` block bench (``make blocks``): buffer and mixer with
       the calibration input and 20 ns edges at ss_1v70_0C and ff_1v90_85C,
       printing the least vds − vdsat of the input pair over a whole LO
       cycle; ``channel_slow_edges`` (project rows
       ``admittance_magnitude_slow_edges`` and
       ``admittance_phase_slow_edges``, every corner); ``el_pp_uv`` printed
       by ``channel_admittance`` and ``channel_slow_edges`` from the
       excitation-off reading.
   * - R13
     - The loop bench built its loops from the leaf schematics with a 10 MΩ,
       1 nF stand-in for the reference filter, so a drawn core could never
       enter it. Six slips in the measurement code passed the tests.
     - serious
     - tia_core leaves each loop open between the OTA output and the M2 gate,
       ports of the drawn leaves, and the loop bench probes whole channels
       there. A test catches each slip.
     - ``boost_loop`` on the extracted leaves; ``tests/run.tcl``.
   * - R14
     - The TIA compresses by 1 dB near 6.4 µA peak, so at 30 mV a load under
       about 10 kΩ saturates TIA_OUT. The specification's largest current
       is 3 µA.
     - minor
     - The input range is measured and stated in the datasheet: 6.8 µA
       peak at ff_1v90_85C, 7.3 µA at tt_1v80_27C (``tia_range``,
       schematic). A low-gain range is later work.
     - The ``tia_range`` block bench (``make blocks``), outside CI.
   * - R15
     - The PMOS source was 8.1 units of the master's finger and the drawn
       leaves used 1 µm resistors, which Magic's generators do not draw.
     - minor
     - The PMOS source is 8 units (ratio 1.33), M1 is 4 units of the bias
       diode's finger, and the resistors of the drawn leaves are 1.41 µm
       wide.
     - LVS of the drawn leaves in ``signoff/tia_core.toml``; the locked rows
       on the extracted leaves.
   * - R16
     - The MIM bottom plates of the PB_SRC and PB_TAIL filters sat on the
       gate lines. With their 40 fF to the substrate added, the supply
       ripple at f_LO read 1.04 nA/mV at tt and 1.13 nA/mV at ff, 0 °C,
       against the 1 nA/mV row.
     - serious
     - Both capacitors are turned so that the metal3 plate is on VDD. Every
       MIM of a block that is not drawn (bias, reference filter, mixers,
       multiplexer) carries a bottom-plate capacitor line from the kit's
       metal3 area and fringe rules.
     - ``supply_ripple`` (project rows ``supply_ripple_flo`` and
       ``supply_ripple_3flo``, every corner at 0, 27 and 85 °C) with those
       lines in.
   * - R17
     - ``make``, the README's main command, stopped on a fresh clone because
       it did not build the layout, and CI ran only the test command.
     - serious
     - The main command depends on the layout, and ``.ci/run`` runs the
       README's main command before its test command.
     - ``.ci/run`` on a fresh clone.
   * - R18
     - The model took the TIA's gain at 10 kHz as a single pole, while
       ``|zt|`` falls 2.6 to 2.8 % from 10 kHz to 1 MHz. Its G read 3 %
       above the transistor channel's.
     - serious
     - The model takes the TIA from the complex table at f_LO.
     - ``model`` prints the model's G beside the channel's at every corner
       (project row on their difference).
   * - R19
     - Every model reading used one seed, so the noise cancelled in |Y|.
     - serious
     - Each reading has its own seed, and the spread is printed beside the
       figure.
     - ``tests/model.tcl`` (two seeds differ); ``model``.
   * - R20
     - The sign of the model's input reactance, its wiring divider and its
       pole could each be removed with every test still passing.
     - serious
     - Known-answer tests for each, and for G.
     - ``tests/model.tcl``.
   * - R21
     - Bad-input tests accepted any message, 1e999 passed as a number and a
       NaN check could never fire.
     - minor
     - Each expected message is matched, and every reader rejects
       non-finite numbers.
     - ``tests/run.tcl``.
   * - R22
     - ``startup`` judged one instant, so a ringing loop could pass.
     - minor
     - EL − VCM, the replica's input and both boost outputs are judged by
       their extremes over the last 10 µs.
     - ``startup`` at 0, 27 and 85 °C at every corner.
   * - R23
     - ``channel_compression`` held by 0.004 dB at ff, on nominal devices
       only.
     - minor
     - The row also runs on mismatch samples, at the same 0.1 dB.
     - Project row ``channel_compression_mismatch``.
   * - R24
     - Documents spoke of runs as done by people, called computed test
       inputs hand-written, rested the noise breakdown on a deck that was
       not committed, called schematic rows extracted and gave a stale CI
       time.
     - minor
     - Each is written as it is, with the noise breakdown deck and the
       generators of computed test inputs committed.
     - The documents and ``tests/cases``.
   * - R25
     - The datasheet's input range (6.8 µA) was a schematic figure.
     - minor
     - The 1 dB point is measured on the drawn leaves at the three corners.
     - ``make range`` (``tia_range`` in ``benches/sweep/sweep.toml``),
       outside CI, recorded in the datasheet.
   * - R26
     - A 16-step staircase against a square LO puts about 2.7° on
       10 kΩ + 22 pF at 100 kHz (hand figure).
     - serious (plan)
     - A two-pole low-pass near 2·f_LO in the counter-electrode driver,
       whose corner follows the divider.
     - Not built yet (``signoff/pending``).
   * - R27
     - 100 Ω of switch resistance in series with a 1 kΩ + 220 pF load puts
       3.1 % and −2.6° on it after a one-resistor calibration (hand
       figure).
     - serious (plan)
     - The multiplexer has a force switch and a separate sense switch, so
       the boost loop holds the WE pin itself, and the low range is
       calibrated with two resistors.
     - ``we_ac`` (project row ``input_impedance_we``) and
       ``channel_resistors`` (two-resistor calibration rows) and
       ``channel_low``.
   * - R28
     - The plan's supply budget added up to 305 µA.
     - serious (plan)
     - The budget is re-split, and the supply is measured in the mode that
       draws most.
     - ``channel_admittance`` (project row ``supply_current_corners``);
       the worst mode is not built yet.
   * - R29
     - Seven parked pins swing with the excitation and, through plain off
       switches, put 2.6 to 6.4 nA into EL (hand figure).
     - serious (plan)
     - T-switches with a shunt to a buffered VCM while parked, and a park
       path of 1 MΩ.
     - ``we_ac`` (project row ``parked_current``, at most 100 pA, every
       corner at 0, 27 and 85 °C).
   * - R30
     - With the excitation made from the LO's phase ring, stopping the
       clock for the offset reading would also stop the LO.
     - serious (plan)
     - EXC_EN switches the excitation to a VCM tap while the ring and the
       LO run.
     - Not built yet (``signoff/pending``).
   * - R31
     - The TIA's rows were measured at EL with TIE closed and 2 pF on EL, a
       state in which the chip never reads. The noise row counted the tie
       switch instead of the sense path.
     - serious
     - Every TIA row runs on the shipped top with WE0 selected, the test
       current (or the noiseless 10 kΩ of the noise row) into WE0 with its
       wiring and pad, and nothing on EL. ``boost_loop`` breaks the main
       loop with the electrode, with the cartridge removed and in the gap
       state. Figures at EL stay only as the drawn core's own row.
     - ``tia_ac``, ``tia_noise``, ``tia_compression``, ``supply_ripple``,
       ``we_ac`` and ``boost_loop`` at every corner and 0, 27 and 85 °C;
       ``core_zin`` in ``signoff/tia_core.toml``.
   * - R32
     - The pads' ESD diodes were a capacitor to an ideal ground, so their
       share of supply ripple was missing.
     - serious
     - The pin fixture holds the diodes of the kit's one-diode analog pad at
       their drawn size on VDD and VSS, with the rest of the pin's 2 pF to
       VSS.
     - ``supply_ripple`` at every corner and 0, 27 and 85 °C; ``pad_cap``
       (block bench) for the diodes' capacitance and leakage.
   * - R33
     - The channel-change count could not exceed 26 cycles, its change time
       was a constant, and the change had no double-layer capacitance.
     - serious
     - The count is taken against a steady reading of the new load from its
       own operating point, over at least 110 cycles after the write, from
       the simulated select edges, and the post fails on a missing edge or a
       gap under two CLK periods. The change lands on the Randles cell with
       its C_DL started 10 mV off its parked level.
     - ``channel_switch`` (project row ``channel_change_settling``) at every
       corner; tests of its post in ``tests/``.
   * - R34
     - A force switch ten times narrower passed every row, and nothing held
       the VPARK buffer's margin or start-up.
     - serious
     - Rows for the force path's R_on, the VPARK loop margin and VPARK's
       start-up over a window. The buffer was resized when its start-up
       missed at ss_1v70_0C.
     - Project rows ``force_ron``, ``vpark_phase_margin`` and
       ``vpark_startup``; the planted fault ``narrow_force_switch.patch``
       on ``force_ron``.
   * - R35
     - ``we_ac``'s two figures had no known-answer test.
     - serious
     - Its measurement is shared by the bench and a linear stand-in of known
       transimpedance and coupling.
     - ``tests/we_ac.tcl``.
   * - R36
     - ``channel_compression`` at ff moved by more than its margin when the
       step limit doubled.
     - serious
     - The figure converges at first order in the step, because the TIA's
       own large-signal response does. With breakpoints at the LO's
       mid-edges the row runs at a 4 ns step limit at its corners, and the
       mismatch samples at 16 ns in their own bench, each shown converged.
       Each channel row's stability is tabled in the design notes.
     - ``channel_compression`` and ``channel_compression_mismatch``; the
       design notes (Converged figures).
   * - R37
     - The logic flow turned OpenSTA errors into notes and did not check
       unconstrained endpoints. The README misnamed the clock of a slack.
     - minor
     - The flow fails on any OpenSTA error and on an unconstrained endpoint,
       and prints every count that a document cites, each slack named by its
       clock.
     - ``logic_flow``; tests of the flow's report reading in ``tests/``.
   * - R38
     - ``signoff/pending`` held less than the documents said it did.
     - minor
     - Every part of the plan that is not built stands there under a key of
       its own.
     - ``signoff/pending``, printed by CI.
   * - R39
     - CI had no CPU budget, and some readings were simulated twice.
     - minor
     - CI prints its CPU time and each bench's. Offset readings are as long
       as their settling needs where the other readings are large. The
       compression readings are not folded into the admittance bench,
       because they need a finer step (R42).
     - ``.ci/run`` with ``scripts/cpu_report.tcl``.
   * - R40
     - The gate drivers' wells sat on a filtered rail, and TIE came from the
       logic's flip-flops, which hold anything while VDD ramps.
     - minor
     - The wells sit on VDD, and the multiplexer makes TIE as NOR(SW0..SW7).
       RSTB must be low while VDD ramps, and the start-up bench holds the
       select lines low.
     - ``startup`` (rows ``startup`` and ``vpark_startup``); the datasheet
       (Power-up and settling).
   * - R41
     - A pin of bare pad diodes would drop most of the pad-loop row's load,
       and the five-diode pad alone would break the ripple row.
     - serious (plan)
     - The one-diode pad, at its drawn size, plus the rest of 2 pF to VSS.
     - ``boost_loop`` (``boost_phase_margin_pad`` and
       ``boost_phase_margin_we_pad``) and ``supply_ripple``.
   * - R42
     - Folding the compression readings into the admittance bench would put
       the finer step on all its runs.
     - serious (plan)
     - Not folded.
     - As R36.
   * - R43
     - A low range whose 1 dB point sits at its calibration current would
       read 10 kΩ 2 to 3 % high (hand figure).
     - serious (plan)
     - The low range is read at 10 mV, with compression of at most 0.1 dB at
       10 µA and a 1 dB point of 20 µA or more.
     - ``tia_range_low`` and ``channel_low``.
   * - R44
     - Mismatch applies only at the typical corner, and a quadrature row on
       nominal devices cannot fail.
     - serious (plan)
     - The Randles cell's C_DL starts 10 mV off its parked level by an
       initial condition, above VPARK's 3σ offset of 5.7 mV over mismatch.
       The quadrature row is taken over mismatch samples of the LO path with
       the routed skew added.
     - ``channel_switch``; ``vpark_offset_mismatch`` in the block benches;
       the quadrature row is not built yet.
   * - R45
     - The plan's CPU budget did not close over the three steps.
     - serious (plan)
     - 150 CPU-minutes for the repairs and 200 for the whole plan, printed
       by CI with each bench's time.
     - ``.ci/run``.
   * - R46
     - Low-range margin rows ran at each corner's own supply. At ss, 1.8 V,
       0 °C the replica loop read 48.8°, with XMNC at GATE barely
       conducting.
     - serious
     - XMNC moved between XCCX and VSS.
     - ``low_boost_phase_margin`` and ``low_pad_phase_margin`` at 1.7, 1.8
       and 1.9 V.
   * - R47
     - The datasheet's Randles sweep left the mixer tails' noise, the
       largest source after the TIA, out of its 18 % and 1.5 dB.
     - minor
     - Figures withdrawn, sources named, table called optimistic.
     - Not run; documents only.
   * - R48
     - CI took 518 of its 200 CPU-minutes on a slower machine, and
       channel_switch ran past its time-out.
     - serious
     - Breakpoints at the LO's mid-edges in place of trtol = 1, the
       extracted core's parallel fingers merged, KLU and a 20 ns d_cosim
       output delay in channel_switch. No row was dropped, nor any reading
       that a row uses.
     - CI's CPU report; the design notes (Converged figures).
