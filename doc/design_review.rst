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
to 7, and no requirement of the BUNTA specification was eased.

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
     - The ac bench prints sat_tail1_v, sat_sink_v, sat_m2_v and sat_m7_v
       at every corner, and the project's rows headroom_tail,
       headroom_sink, headroom_m2 and headroom_m7 hold each to at least
       50 mV.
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
     - The startup bench at every corner, with the project's row
       startup_device holding each start-up device under 1 % of its cell's
       current. The planted dead start-up device is a patch in
       tests/faults/, run by signoff as a [[fault]] entry against the
       startup row.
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
     - The prbs bench checks that the first decided bit is the one sent.
       The same check in the model waits for the model.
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
     - Not covered yet. The model bench and ``make eye`` wait for the
       model.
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
       0.45 V ± 10 % at every corner as row ocm (startup.ocm_error_pct).
     - The startup bench, row ocm of the project's configuration.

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
       measure-3.14 to 3.19, trim-3.4 to 3.9 and trim-4.5 to 4.10.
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
     - Not covered yet. The model is not built, and it stands in
       signoff/pending.
   * - DR20
     - Noise to 100 MHz leaves out most of the output noise that a decision
       circuit sees.
     - serious
     - Sensitivity through the reference receiver filter, with the
       whole-band figure beside it.
     - Not covered yet. The model and the eye record are not built.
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

The benches ac, tempco, noise, loop, startup, cmrr, supply, prbs, bias_loop
and the tail block bench feed the rows of signoff/bunta.toml, which
simulates the extracted core, and of signoff/bunta_schematic.toml, which
also runs the headroom bench and the twelve crossings. signoff/bunta_core.toml
runs DRC, LVS, extraction and the bandwidth row on the drawn core alone.
The Tcl measurement and trim code is covered by the tcltest files
tests/measure.test, tests/slope_table.test, tests/trim.test and
tests/loop.test, with their inputs in tests/cases. tests/loop.test runs the
Tian probe code of the loop bench (benches/tian.inc) around the known-answer
circuit of DR3.

The model, its fault and ``make eye`` are not built yet, so DR10, DR19 and
DR20 are not covered by any run, and DR8 is covered by the prbs bench only.
