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
     - Every binding bench prints these figures at every corner. In this
       first cut a tcltest case in tests/trim.test compares the codes with
       ``make trim`` at tt only. The comparison at ss_hot, ss_cold and ff_hot
       is later work.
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
     - The cmrr bench with its fixed-seed mismatch run in this first cut.
       The cmrr run on the extracted core is later work.
   * - DR8
     - Photocurrent out of inp raises d1p and g2p, which turns the pMOS M2a
       down. Outp then fell with light, and a bench that decides a 1 above
       the mean would count every bit wrong.
     - moderate
     - The stage-2 device driven from the follower of d1p now drives outn,
       so light on inp raises outp.
     - The prbs bench checks that the first decided bit is the one sent.
       The same check in the model is later work.
   * - DR9
     - The planned layout fault, unbalanced input wires, needs 120 to
       150 fF of imbalance to pull cmrr below 30 dB. Because cmrr was judged
       on the schematic only, no row would fail.
     - moderate
     - The layout fault is a slip in a matched core element, such as RFb
       one segment short or strapped, aimed at a short extracted row. Once
       the core is drawn, every bench of the models configuration uses the
       extracted core, cmrr included.
     - Later work, with the drawn core and its layout [[fault]] entry.
       Nothing in this first cut covers it.
   * - DR10
     - Noise counted only to 100 MHz gives 35 nA and −28.6 dBm, but the
       decision sees the whole chain. Over the noise bandwidth of the two
       poles (about 200 MHz) the RF and M1 terms give about 69 nA, which is
       −25.7 dBm.
     - moderate
     - Sensitivity is reported on a separate line from the whole-band
       noise, with the stage-2 pole as the noise limit. If the stretch row
       misses, it is printed as unmet with its best figure.
     - Later work, by the model bench and ``make eye``.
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

2 Runs in the first cut
=======================

The first cut contains the benches ac, tempco, noise, loop, startup, cmrr,
supply, prbs and step. They are run by ``signoff run signoff/bunta.toml`` at
the corners tt, ss_cold, ss_hot, ff_cold and ff_hot. The Tcl measurement and
trim code is covered by the tcltest files tests/measure.test,
tests/slope_table.test, tests/trim.test and tests/loop.test, with their
inputs in tests/cases. tests/loop.test runs the Tian probe code of the loop
bench (benches/tian.inc) around the known-answer circuit of DR3.

The drawn core and its layout fault, the model with ``make eye``, and the code
comparison with ``make trim`` at ss_hot, ss_cold and ff_hot are later work.
Until then DR9 and DR10 are not covered by any run, and DR4, DR7 and DR8 are
covered only in part.
