..
   ----------------------------------------------------------------------
   design_review.rst  review findings on the BUNTA plan
   ----------------------------------------------------------------------

====================
BUNTA design review
====================

Before design work started, the plan was checked by working concrete
failing cases through it by hand calculation, at the worst corner and with
real loads. The table keeps each finding with its fix and the run or test
that covers it. The fixes are carried in the BUNTA architecture, sections 3
to 12, and no requirement of the BUNTA specification was eased.

1 Findings
==========

The findings are listed below by label.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Label
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - The slope code only mixed a current rising about 0.4 %/K with one
       falling about 0.3 %/K, while flat bandwidth needs about +0.45 to
       +0.55 %/K. At code 7 the bandwidth still fell at tt, ss and ff, so
       the slope table railed at 7 and zero slope at 50 C was never reached.
     - serious
     - The slope code sets a signed mix of the constant-gm and VGS/R
       currents, with code 4 as pure constant-gm, so the range reaches well
       past the needed slope. The constant-gm resistor is not res_xhigh_po,
       because ngspice drops its temperature coefficient. The falling cell
       holds a low-Vt pMOS VSG, since the nMOS VGS of the kit falls too
       slowly.
     - The tempco bench prints slope50_code0 and slope50_code7 at every
       corner. ``make slope-table`` fails when the two have the same sign or
       when its pick is an end code, and a tcltest case in
       tests/slope_table.test checks this.
   * - DR2
     - At ss_hot (1.62 V, high poly, 125 C) the trimmed I1 is 40 to 55 %
       above its 27 C value and RD is 1.2 times nominal. With I1 at 3 mA the
       tail, the follower sinks and M2 left saturation (tail node at 0.03 to
       0.2 V), and at ff_cold the stage-2 tail was squeezed instead.
     - serious
     - I1 is lowered and the input pair runs at a higher gm/ID, so gm1 is
       kept with a smaller drop across RD. Each stack is budgeted at the
       corner that hurts it with the magnitude code one step off, and a PMOS
       bleed is kept as a fallback.
     - The headroom bench of the schematic configuration prints
       sat_tail1_v, sat_sink_v, sat_m2_v and sat_m7_v at every corner and
       crossing, and the project's rows headroom_tail, headroom_sink,
       headroom_m2 and headroom_m7 hold each to at least 50 mV.
   * - DR3
     - A single Tian probe in RFa, with the loop through RFb still closed,
       returns a loop gain of about 0.75 at low frequency that never crosses
       0 dB. The feedback phase margin then has no value at any corner.
     - serious
     - Matched probes are placed in both RF paths. They are driven in
       antiphase for the differential loop and in phase for the common-mode
       loop.
     - The loop bench at every corner. A tcltest known-answer case runs the
       same probe arrangement around a circuit of known margin kept in
       tests/cases.
   * - DR4
     - A trim search run at the bench temperature reads ibtest at 125 C,
       where it is 1.1 to 1.2 times its 27 C value, and picks a lower code
       than production would. The ss_hot benches then pass with 0.3 V of
       headroom that the real die lacks, and a wrong supply restore would
       run every 1.62 V corner at 1.80 V.
     - serious
     - Each bench reads the corner's temperature and supply, trims at the
       production insertion and then restores both. It prints trim_temp_c,
       run_vdd, mag_code and slope_code.
     - Every binding bench prints these figures at every corner. tcltest
       cases trim-5.1 to 5.6 in tests/trim.test compare the codes with
       ``make trim`` at tt, ss_hot, ss_cold, ff_hot and the two poly
       crossings.
   * - DR5
     - A settling time measured against the run's final value passes a bias
       cell that never starts, because the tail then settles to the
       constant-gm share alone. A 10 µs ramp can also start a cell with a
       dead start-up device by displacement current, so the planted
       start-up fault would go uncaught.
     - serious
     - Settled values come from an operating point with nodesets in the
       running state, and I1, both cell currents and VOCM are judged
       against them. Vdd and the code pins are ramped over a short and a
       long time, a value that never arrives prints the simulation length,
       and the start-up device current after settling is printed.
     - The startup bench at every corner, judged through labelled nets
       only, and the startup_devices bench of the schematic configuration,
       whose row startup_device holds each start-up device under 1 % of
       its cell's current. The planted dead start-up device
       (tests/faults/dead_startup.patch) is a [[fault]] entry of
       signoff/bunta.toml against the startup row.
   * - DR6
     - With the signed slope mix, Icgm and Ivgs differ by up to 15 % at
       27 C on poly-corner dies. The slope code applied after the magnitude
       pick then moves I1 by about 3 % at codes 4 to 5 and by 11 % at
       code 7.
     - serious
     - The trim order of the BUNTA specification is kept, with the
       magnitude picked at slope code 4 and the slope code then taken from
       the table at the first reading. Every corner bench runs the same
       procedure, so each row is judged with the shift included.
     - The tempco bench prints the 27 C current error after the whole trim
       (current_error_pct).
   * - DR7
     - The tail blocks common mode, so CMRR is about RF/ΔRF. RF drawn
       0.69 µm wide has a pair mismatch near 2 % from head resistance,
       which gives about 27 dB at the worst of 30 samples.
     - moderate
     - RFa and RFb are drawn much wider, as equal segments with a minimum
       width, so that head mismatch no longer sets the pair mismatch.
     - The cmrr bench with its fixed-seed mismatch run, on the schematic
       and on the extracted core.
   * - DR8
     - Photocurrent out of inp raises d1p and g2p, which turns the pMOS M2a
       down. Outp then fell with light, and a bench that decides a 1 above
       the mean would count every bit wrong.
     - moderate
     - The stage-2 device driven from the follower of d1p now drives outn,
       so light on inp raises outp.
     - The prbs bench checks that the first decided bit is the one sent,
       under rows function_typical and function. The model bench decides
       the model's PRBS7 records the same way for row model_eye_agreement,
       and tests/model.test shows that an inverted record fails.
   * - DR9
     - The planned layout fault, unbalanced input wires, needs 120 to
       150 fF of imbalance to pull cmrr below 30 dB. Because cmrr was judged
       on the schematic only, no row would fail.
     - moderate
     - The layout fault is a slip in a matched core element, such as RFb
       one segment short or strapped, aimed at a short extracted row. Once
       the core is drawn, every bench of the models configuration uses the
       extracted core, cmrr included.
     - Replaced by DR18, since a resistor drawn short fails LVS.
   * - DR10
     - Noise counted only to 100 MHz gives 35 nA and −28.6 dBm, but the
       decision sees the whole chain. Over the noise bandwidth of the two
       poles (about 200 MHz) the RF and M1 terms give about 69 nA, which is
       −25.7 dBm.
     - moderate
     - Sensitivity is reported on a separate line from the whole-band
       noise, with the stage-2 pole as the noise limit. If the stretch row
       misses, it is printed as unmet with its best figure.
     - The model bench prints the sensitivity through the reference
       receiver and the whole-band bound beside it, under the stretch row
       sensitivity, and ``make eye`` records the eye at the sensitivity
       level in doc/eye_record.md.
   * - OCM1
     - The output common mode was promised at 0.45 V ± 10 % but no bench
       checked it. A VOCM from a vdd divider at vdd/4 tracks supply
       (0.405 V at 1.62 V, 0.495 V at 1.98 V) and a current-through-resistor
       reference drifts with temperature, while the startup row compared the
       output only with the circuit's own operating point.
     - moderate
     - VOCM is made in bunta_bias as a res_high_po carrying a quarter of
       each bias cell current, so its rising and falling parts cancel and
       it does not follow vdd. The startup bench prints the output common
       mode against 0.45 V, and the project's configuration holds it to
       0.45 V ± 10 % at every corner. VOCM was later moved into a bandgap
       (DR12).
     - Rows ocm and ocm_mismatch (ac.ocm_error_pct), and the startup
       bench, which judges VOCM and the output common mode.

2 Second round
==============

The first cut was run at twelve crossings of MOS corner, poly corner,
supply and temperature, over 30 fixed-seed mismatch samples at tt, and code
by code through the magnitude DAC, on the schematic after trim. The plan
for the drawn core, the configurations and the model was then read against
those runs. The findings are listed below by label.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Label
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR11
     - Transimpedance 71.15 dBΩ against 72 dBΩ at ff, low poly, 1.62 V,
       125 C, with 0.065 V of M2 saturation margin there. The locked fast
       corners run at 1.98 V only.
     - serious
     - The feedback segments are 1.6 kΩ instead of 1.5 kΩ, which trades
       about 6 % of bandwidth for 0.55 dB. The followers are low-Vt devices,
       which lift g2 by about 0.12 V and give M2 back its margin.
     - Locked row transimpedance at the crossing ff_1v62_hot of
       signoff/bunta_schematic.toml, and headroom_m2 there.
   * - DR12
     - Output common mode −25.8 %, −21.0 %, +12.6 % and +10.3 % at four
       crossings, because VOCM = R·(Icgm + Ivgs)/4 and Icgm·R goes as
       1/(kn·R).
     - serious
     - VOCM comes from a current-mode bandgap with the kit's vertical pnp
       and a string of like res_high_po units, with its own start-up.
     - Rows ocm at every corner and crossing and ocm_mismatch over 30
       samples. The startup bench judges the reference's settling.
   * - DR13
     - The magnitude span was R0 = 55.8 to 111.6 µA. Crossing dies read
       57.0 and 106.5 µA, and mismatch adds σ(R0) = 4.2 µA, so a die
       outside the span was trimmed with its error left, silently.
     - serious
     - A DAC of 4 fixed units and binary units of 1, 2 and 4 covers R0 from
       47.6 to 156 µA. The tester and the in-deck trim refuse by name a die
       that no code brings within half a step.
     - Rows tail_current and tail_current_mismatch. tcltest cases
       measure-3.6 to 3.13, trim-3.4 to 3.9, trim-4.5 to 4.7 and trim-6.2.
   * - DR14
     - Tail over replica reading ran 31.6 to 33.6 over the codes, from
       unequal fingers, a replica drain at 0.9 V against 0.6 V on tail1,
       and the kit's threshold shift that follows the instance width.
     - moderate
     - Each tail device is 32 copies of its own replica instance. A
       cascode, biased one VGS above tail1, holds the replica drain near
       the tail's own drain voltage.
     - The tail block bench prints the ratio by code. Rows tail_current
       and tail_current_mismatch judge the tail itself.
   * - DR15
     - The VGS/R cell oscillated in an earlier cut, and no figure showed
       the margin of either bias loop.
     - moderate
     - The bias_loop bench takes the return ratio of each bias loop.
     - Rows pm_bias_vgs, pm_bias_ref and cgm_loop_gain at every corner.
   * - DR16
     - The ac bench probed M2 and M7 by device name, which extraction
       renumbers, so bandwidth and transimpedance would lose their figures
       on the extracted core.
     - serious
     - The ac bench reads node voltages only. The four saturation margins
       are in the headroom bench, which only the schematic configuration
       runs, with the crossing corners.
     - Rows headroom_tail, headroom_sink, headroom_m2 and headroom_m7 of
       signoff/bunta_schematic.toml.
   * - DR17
     - The best slope code differs between two dies whose readings lie
       close together, and one reading cannot tell them apart.
     - minor
     - The table is kept. The slopes of every code at every crossing are
       recorded in the design notes.
     - Row bandwidth_ratio_crossings.
   * - DR18
     - A resistor drawn short fails LVS, which compares res_high_po lengths
       within 1 %, so it is no fault for a row to catch.
     - serious
     - The planted layout fault routes inn and fbn unmirrored through the
       empty metal2 track of the supply ring, about 290 fF more than inp.
     - [[fault]] unmirrored_inn of signoff/bunta.toml against cmrr on the
       extracted core.
   * - DR19
     - The model's agreement row cannot catch a circuit fault, since the
       fault moves the model and the transistors together.
     - serious
     - Rows on the model's own figures, and a model fault aimed at one.
     - Rows model_own_bandwidth, model_own_transimpedance and
       model_own_noise at every corner. The planted fault long_feedback of
       signoff/bunta.toml doubles the feedback segments in the layout and
       the schematic and is caught by model_own_bandwidth.
   * - DR20
     - Noise to 100 MHz leaves out most of the output noise that a decision
       circuit sees.
     - serious
     - Sensitivity through the reference receiver filter, with the
       whole-band figure beside it.
     - The model bench's σ after the fourth-order Bessel-Thomson reference
       receiver, held against the transistors' by row
       model_noise_agreement, the stretch row sensitivity, and the eye
       record of ``make eye``.
   * - DR21
     - With VOCM held at 0.45 V, the M2 margin at ff, high poly, 1.62 V,
       125 C falls to about zero.
     - serious
     - The low-Vt followers of DR11 lift g2 and s2.
     - Row headroom_m2 at the crossing ff_highpoly_1v62_hot.


3 Review of the second cut
==========================

The second cut was read once more, netlist by netlist and bench against
row, with single runs at the corners that each finding names. The faults
found are listed below with their fixes.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Label
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A replica 15 % wide moved the trim by two codes and the tail error
       to −18.2 %, inside the ±18.8 % of tail_current, so no row saw a
       replica that mistracks.
     - moderate
     - Rows on the tail over 32 readings after trim and over every code.
     - Rows replica_tracking and replica_tracking_codes.
   * - R2
     - With the core's estimates scaled to zero for the extracted core, the
       routes between the cells had no load at all.
     - moderate
     - Routes between the cells are estimated in every configuration, and
       only the core's own wires are scaled.
     - Both configurations include the cell bunta_wires.
   * - R3
     - The core's couplings lumped to vss read the bandwidth about 2 %
       high against the extracted core at ss_hot.
     - moderate
     - The couplings that act across a gain are kept as couplings.
     - Bandwidth rows of both configurations.
   * - R4
     - The constant-gm loop row judged the gain at 10 Hz only, and would
       pass a loop that peaks above one.
     - moderate
     - The row judges the largest loop gain over frequency.
     - Row cgm_loop_gain on cgm_loop_peak.
   * - R5
     - The bandgap amplifier's tail was out of saturation at every hot
       corner, with 0.14 V of VDS against 0.25 V of overdrive.
     - minor
     - Tail and its diode four times wider.
     - t0_bias_ref_db of the bias_loop bench, printed and not held by a
       row.
   * - R6
     - The CMFB tail carried 3.5 µA instead of 10 µA at ss_cold, with
       0.07 V of VDS.
     - minor
     - Low-Vt pair, mirror load and drive, and XMC twice as wide.
     - Rows headroom_cmfb_tail and headroom_cmfb_pair.
   * - R7
     - The d1p and d1n rails of the drawn core were 29 and 57 µm long, so
       d1n carried 6 fF more.
     - minor
     - Drain loads at the centre of the feedback row, mirror-image rails.
     - Extracted port capacitances, 104.1 and 104.5 fF.
   * - R8
     - Size comments of the replica level shift, the bandgap formula and
       the trim's tail probe did not match the simulated circuit, and the
       24-emitter pnp had no mult, so its mismatch was drawn for one
       emitter.
     - minor
     - Comments corrected, mult=24 added.
     - Not covered by a run.

4 Runs
======

CI runs ``.ci/run``, which calls ``make test``. It draws the core and
runs the following side by side.

- The tcltest files tests/capacitance.test, tests/eye.test,
  tests/loop.test, tests/measure.test, tests/model.test,
  tests/slope_table.test and tests/trim.test, 184 cases, with their
  inputs in tests/cases. They run the decks' −3 dB include and the
  symmetry bench's capacitance measure in ngspice on known circuits, the
  Tian probe code of the loop bench around the known-answer circuit of
  DR3, the in-deck trim on stand-in dies, the model builder and its eye
  comparison, the eye testbench and record, and the Tcl tester.
- ``make model-test``, the model's self-checking testbench and the
  reference receiver's testbench in Icarus Verilog on a hand-written
  parameter set.
- ``signoff run`` of signoff/bunta.toml, which simulates the extracted
  core with the other cells from their schematics. It runs the benches
  ac, tempco, noise, loop, startup, cmrr, supply, powerdown, prbs,
  bias_loop and model at the five locked corners and 30 mismatch samples
  at tt, and the planted faults dead_startup, dead_vgs_startup,
  unmirrored_inn, long_feedback, trim_window_doubled, eye_q_factor and
  eye_zero_threshold.
- ``signoff run`` of signoff/bunta_schematic.toml, which runs the same
  benches on the schematic and adds headroom, tail_trim, startup_devices
  and block_tail, at the five locked corners and twelve crossings.
- ``signoff run`` of signoff/bunta_core.toml, which runs DRC in KLayout
  and Magic, LVS, extraction, the ac and symmetry benches on the drawn
  core, and the planted fault inn_dummies_on_strap.

``make slope-table``, ``make eye``, ``make plots``, the resistance
extraction of the core and the runs of the layout faults' copies through
DRC and LVS are longer or one-off runs outside CI, and the design notes
and the datasheet record their results.

5 Third round
=============

The design as landed with every locked row met was read once more, netlist
by netlist, against the drawn core and its extraction, and against the
model, the eye record and the Tcl code. The plan for drawing the rest of
the macro was read in the same pass. The findings are listed below by
label, with the fix made and the test or run that now covers each.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Label
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR22
     - Each drain-load head and drain strap of the core had one via1 and
       one via2 cut, while a drain branch carries 1.86 mA at ff_hot after
       trim, 6.4 times the technology LEF's 0.29 mA a via1 cut at 90 C.
       The plan's currents were 27 C values.
     - serious
     - Every current path of the core is sized to a third of the LEF
       limit for its worst trimmed current at 125 C, scaled to the top of
       the tail allowance, with via arrays at every change of layer.
       layout/core.tcl checks each path's cuts and widths as it draws and
       stops on a shortfall.
     - ``make draw``, and the current table of the design notes. The RC
       extraction at ss_hot, run outside CI, gives the wires' effect on
       bandwidth and transimpedance.
   * - DR23
     - All core ports lay 10 µm inside the cell, and fbp sat on the far
       side from inp. Drawing the fbp-inp links inside the core would short
       two LVS ports and break the loop bench.
     - serious
     - Every port is on the cell's edge, signals on metal4 over the supply
       ring. fbp and fbn leave beside inp and inn as mirror images, and
       the links are left to the top level.
     - DRC and LVS of signoff/bunta_core.toml. The links are drawn and
       extracted with the top level, which is not built yet.
   * - DR24
     - The planted layout fault adds about 300 fF to inn and fbn, and
       cmrr trips only above about 150 fF, so a real slip of tens of fF
       passed every row.
     - moderate
     - The symmetry bench takes the capacitance of each side of inp/inn,
       fbp/fbn, d1p/d1n, g2p/g2n and outp/outn on the extracted core, and
       row wiring_symmetry holds the largest difference to 3 fF. A second
       layout fault ties the two dummies at the inn end of the input pair
       to the inn strap.
     - Row wiring_symmetry and [[fault]] inn_dummies_on_strap of
       signoff/bunta_core.toml. tests/capacitance.test runs the measure on
       known capacitors.
   * - DR25
     - The stage-2 n-well edge lay 0.18 µm from M2a's outer unit on one
       side and 2.18 µm on the other, with no dummies.
     - moderate
     - Stage 2 has a dummy at each end, tied to s2, and its n-well edge is
       at least 2 µm from the nearest device on every side. The output
       loads return to the supply ring.
     - DRC and LVS of signoff/bunta_core.toml. The well-proximity shift is
       not extracted, so no row measures it.
   * - DR26
     - XRCGM (2 µm) and XRVGS (1 µm) had widths at which the kit draws no
       res_high_po.
     - serious
     - XRCGM is 2.85 µm wide and XRVGS two 1.41 µm segments, each sized
       for the same resistance with its heads. The slope table was made
       again on the new cells.
     - ``make slope-table``, rows bandwidth_ratio and
       bandwidth_ratio_crossings, pm_bias_vgs, cgm_loop_gain and
       pm_bias_ref. LVS of the bias cell comes with its drawing.
   * - DR27
     - The dummy photodiode was an exact copy of the signal one, so cmrr
       saw the amplifier alone.
     - moderate
     - The cmrr bench also runs with the dummy photodiode 1 % above and
       1 % below the signal one, over the same 30 samples.
     - Rows cmrr_dummy_high and cmrr_dummy_low.
   * - DR28
     - The bandgap amplifier's tail, the CMFB pair's mirror side, M2b
       under signal and offset and the replica cascode had margins of 21 to
       97 mV with no row, and ibtest's state in operation was never
       simulated.
     - minor
     - Rows for each. The bandgap tail and the CMFB mirror load were
       widened. ibtest is tied to vss in operation, and every bench runs
       that way while the trim alone holds it at 0.9 V.
     - Rows headroom_bandgap_tail, headroom_cmfb_pair_mirror,
       headroom_m2_signal and headroom_replica_cascode of the schematic
       configuration, and tcltest trim-6.1.
   * - DR29
     - The model was fitted to one AC sweep and compared with that
       sweep's own 3 dB point, so nothing compared it with the transistors
       in time.
     - serious
     - The model bench runs the prbs bench's 2 µA and 8 µA PRBS7 records
       through the model and through a transient of the trimmed
       transistors and compares the bit-centre eyes.
     - Row model_eye_agreement, and tcltest model-8.1 to 8.13.
   * - DR30
     - The single-pole test exercised a Tcl bandwidth procedure that
       nothing called, while the decks' own measure had no test, and the
       project had two −3 dB definitions.
     - serious
     - One include, benches/bandwidth.inc, takes every −3 dB point. The
       Tcl procedure and its tests are removed.
     - tcltest measure-2.1 to 2.7, which run the include in ngspice on
       known responses.
   * - DR31
     - The model's parameters defaulted to a plausible hand-written TIA
       that passed every model row.
     - moderate
     - The fitted parameters have no defaults and stop the run with
       $fatal when unset. The output level is the measured one.
     - tcltest model-6.1 to 6.3 and model-4.8.
   * - DR32
     - This record said that the model was not built and left DR8, DR10,
       DR19 and DR20 without the runs that cover them.
     - moderate
     - The record is brought up to date, with this round added.
     - This table and section 4.
   * - DR33
     - Once the tail or bias cell is drawn, extraction renames its devices
       and unlabelled nets, and the trim, the start-up bench and the block
       benches read devices by name. A nodeset on a missing net is dropped
       with a warning.
     - serious
     - The trim and the model bench read only i(vibtest) and node
       voltages. The startup bench judges each quantity through labelled
       nets and stops when a nodeset net is missing. The figures of named
       devices are taken by the headroom, tail_trim and startup_devices
       benches and the block benches, which only the schematic
       configuration runs.
     - Every row of signoff/bunta.toml, tcltest trim-6.1, and the rows
       tail_current, replica_tracking and startup_device of the schematic
       configuration.
   * - DR34
     - The model builder accepted ngspice's transient fall-back from a
       failed operating point. The eye record did not say how far its
       10^5 bits reach.
     - minor
     - The model bench refuses a log with the fall-back or an error. The
       eye record states its reach of about 1e-5 and that 1e-12 is
       inferred from Q.
     - tcltest model-7.1 and 7.2, and doc/eye_record.md.
   * - DR35
     - Magic's MIM generator draws at most 30 × 30 µm, and XCVGS, XCREF
       and XCC were single large MIMs.
     - serious
     - Each is written as four units of at most 25 × 25 µm.
     - Rows pm_bias_vgs, pm_bias_ref and phase_margin_cmfb. LVS of the
       bias and CMFB cells comes with their drawings.
   * - DR36
     - bunta instantiates the estimated wire loads, ideal capacitors that
       fail the LVS of a drawn macro.
     - serious
     - Left to the drawing of the top level, which moves the estimates
       out of bunta.
     - Not covered yet. The top level is not drawn.

The sensitivity stretch row, which missed at ff_hot and at three
crossings, was also worked on in this round. The feedback segments were
lengthened after three recorded attempts, as the design notes describe.

6 Fourth round
==============

The redrawn core and the drawable cells as landed, with every locked row
met, were read again for the drawn core with its GDS and extraction, for
the netlists and benches with runs at corners, code changes and supply
ramps, and for the Tcl code, the tests and the model, tried by planting
changes in a copy. The plan for power-down, architecture section 14, was
read in the same round by working the netlists through the mode with the
clamps in a scratch copy. The findings are listed below by label, with
the fix made and the test or run that now covers each.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Label
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR37
     - The in-deck trim's refusal window was never tested. Doubling both
       halvings of the end step, which makes the window four times as
       wide, passed every trim test, and the only in-deck refusal case
       read zero at every code.
     - serious
     - Stand-in dies at both ends of the window, about half a microamp
       inside and outside each edge, and dies whose readings fall with the
       code.
     - tcltest trim-6.3 to trim-6.8, and the planted fault
       trim_window_doubled, which doubles the halvings in a copy and
       must make those cases fail.
   * - DR38
     - The eye testbench and tcl/eye.tcl had no test. A factor of 2 in Q
       and a wrong-sign threshold in the zeros' error count passed every
       test.
     - serious
     - The eye testbench takes a NOISE parameter, and the worst-corner pick
       is a procedure of its own. tests/eye.test runs the testbench on a
       hand-written parameter set with wide poles and one noise source:
       with the noise off the eye height is (i1 − i0)·Zt with no bit
       wrong, with one density σ and Q come back within 5 % of the worked
       108.4 nA, dBm to currents and the estimate are checked on typed
       numbers, and the worst corner is picked in both orders.
     - tcltest eye-1.1 to eye-6.2, and the planted faults eye_q_factor
       and eye_zero_threshold, which plant the two slips in a copy and
       must make tests/eye.test fail.
   * - DR39
     - ``make eye`` did not draw the core, so it extracted whatever
       build/gds held, and the record named the newest commit.
     - serious
     - ``make eye`` draws first. ``make draw`` writes
       build/gds/bunta_core.commit, which names the commit of the drawing
       and whether layout/ differed from it. The record refuses a drawing
       whose commit lacks the last change to layout/, or that is older
       than a file in layout/, and names the drawing's commit.
     - tcltest eye-5.1 to eye-5.4, and the eye record.
   * - DR40
     - The eye record accepted a measured Q within 10 % of the target,
       while the measured Q at the stated sensitivity was 6.76 at tt and
       6.89 at ff_hot, and the worst crossing had no record.
     - moderate
     - The record runs the model bench at all seventeen corners and, at tt,
       at the locked corner and at the crossing of the worst sensitivity,
       searches for the level at which the measured Q reaches 7.03. It
       gives the loss against the σ estimate, 0.17, 0.09 and 0.17 dB, and
       the 10 % acceptance is gone.
     - The eye record, and the sensitivity figures of the README and the
       datasheet.
   * - DR41
     - The supply row took the mean current of a transient that started
       from the trimmed operating point, so an operating point that landed
       with a bias cell off still passed.
     - moderate
     - The supply bench ramps vdd and the codes from 0 V over 1 µs, takes
       the mean current over the last microsecond of a 12 µs run, and
       refuses the run unless all five start-up quantities have settled
       within 2 % of the running levels of a nodeset operating point
       before that window. The running levels and the settling measure
       are one include each, benches/running.inc and benches/settle.inc,
       shared with the startup and powerdown benches.
     - Row supply_current. With the dead constant-gm start-up patched
       into a copy, the supply bench at tt refuses the run (a run of
       ``signoff sim`` outside CI).
   * - DR42
     - XRFEED, which feeds the replica's level shift, had 48 mV of
       saturation margin at ff_cold after trim and no row. At the
       insertion state it read −5 mV at magnitude code 0 on the fast dies.
     - minor
     - XRFEED and XRDIODE are widened from 4/2 to 16/2 µm, and the margin
       is held at the insertion state at the codes that decide the trim.
     - Row headroom_replica_feed of the schematic configuration.
   * - DR43
     - headroom_sink and headroom_m2 read XMSa and XM2a only.
     - minor
     - Both rows take the smaller margin of the two sides.
     - Rows headroom_sink and headroom_m2.
   * - DR44
     - The resistance extraction record gave bandwidth and
       transimpedance but not noise.
     - minor
     - The record gives the noise too, +1.08 % at ss_hot. Both gate ends
       of the input pair were not contacted, because the sensitivity
       margin is judged on the capacitance-only extraction in CI, where it
       does not change.
     - The design notes, section 7.
   * - DR45
     - The feedback midpoints were drawn differently, rfa in metal2 over
       39 µm and rfb in metal1 over 33 µm (1.27 against 0.71 fF to vdd).
     - minor
     - Both midpoints run on metal2 on two shared tracks, which they swap
       twice along the row, so each spends half its length on each.
     - The extracted capacitances of rfa and rfb differ by at most
       0.06 fF to any one net (the design notes, section 2.53).
   * - DR46
     - Two lines of the core's current check named outp and outn the
       wrong way round.
     - minor
     - The names are swapped. No count changes.
     - build/gds/current_paths.txt of ``make draw``.
   * - DR47
     - The model's noise agreement is taken against the tables it was
       fitted to, the datasheet gave the model's sensitivity without the
       transistors' beside it, the receiver filter's test checked only its
       DC gain and corner, and one sensitivity test retyped its own
       formula.
     - minor
     - The datasheet says where each parameter is fitted, that the
       bandwidth and noise agreements are taken against the fitted tables,
       and gives the transistors' whole-band σ beside the model's. The
       receiver is checked at twice and four times its corner (−13.41 and
       −34.43 dB, worked from the Bessel polynomial), and the sensitivity
       on a typed −27.08 dBm for 50 nA.
     - tcltest model-2.7 and model-2.8, model/reference_receiver_tb.sv in
       ``make model-test``, and the datasheet, section 7.
   * - DR48
     - The model's parameter file named the process corner but not the
       supply or temperature.
     - minor
     - bunta_params.svh and model_figures.txt name the process corner,
       supply and temperature.
     - ``make model`` and tcltest model-6.4 and model-6.5.
   * - DR49
     - CI took about 9 minutes on an idle machine, with the model bench,
       about 140 s a corner, on its critical path and rerun at every
       corner by the model fault, and four more cells to come.
     - lesser
     - The tcltest cases and the model's testbenches run beside the
       configurations. A fault reruns its row one run after another, so
       the layout and model faults are aimed at rows with few runs,
       cmrr_corners and model_own_bandwidth_typical. Every operating point
       needs gmin stepping, so the first Newton attempt is skipped, and the
       trim takes R0 and its final reading from its sweep. The model bench
       runs one ngspice deck, the trim and then the blocks, and runs its
       Icarus parts side by side.
     - ``.ci/run`` on a clean clone with an empty HOME took 1482 s at
       commit 2d6961e, before these changes, 1080 s at commit e74f321
       and 511 s at commit 3f20d34, which holds the code of e74f321,
       the last on an idle 8-core machine. The design notes give the
       causes.
   * - DR50
     - A wake-up time measured against the run's own final values passed
       a dead VSG/R start-up, because at slope code 4 the tail moves by
       only about 2 % and the output level not at all.
     - serious
     - The wake-up is judged like the start-up, against the running
       levels of the nodeset operating point with their floors, on all
       five quantities, the VSG/R cell on vdd − V(gv).
     - Row wake_up at every corner of both models configurations, and
       the planted fault dead_vgs_startup, which ties the gate of
       XSTART_VGS to vss.
   * - DR51
     - No supply ramp exercises XSTART_VGS, because XCVGS holds nd at vss
       while vdd rises.
     - moderate
     - The release from power-down, 2 µs after the supply current has
       settled in the mode, is that device's evidence.
     - powerdown bench and row wake_up. The dead start-up is caught at
       tt and both cold corners. At ss_hot and ff_hot the cell restarts
       from leakage within 5.4 µs of the release.
   * - DR52
     - In power-down the outputs sit equal at vss, outside the limiting
       amplifier's input range, and the plan called this a defined zero.
     - moderate
     - The claim is dropped. The receiver holds the limiting amplifier
       off with the same pd.
     - The datasheet, section 3.8, and row pd_output_level.
   * - DR53
     - A minimum-length off pMOS clamp on refp leaks 18 nA at ff_hot and
       moves VOCM by −0.74 % while running.
     - minor
     - The clamps on refp, nd and vctl are 4 to 8 µm long.
     - Row ocm. The output common mode at ff_hot was run with and without
       the clamps.
   * - DR54
     - Clamping gv as well holds XMPF at full VDS and leaks about 8 µA at
       ff_hot.
     - minor
     - gv is left to XRVGS.
     - Rows pd_supply_current and pd_supply_current_typical.
