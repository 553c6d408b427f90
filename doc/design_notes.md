<!--
  ----------------------------------------------------------------------
  design_notes.md  design failures met on the first cut, with fixes
  ----------------------------------------------------------------------
-->

# BUNTA design notes

These notes keep each failure met while the design was built, with its cause and its fix, and the places where the circuit departs from the plan of the BUNTA architecture. Figures come from `signoff sim signoff/bunta.toml BENCH --corner CORNER` runs of the schematic unless a note names another run.

## 1 Circuit departures from the plan

### 1.1 Feedback ends brought out of bunta_core

bunta_core has two ports more than the plan's table, fbp and fbn, which are the gate-side ends of RFa and RFb. spice/bunta.spice joins them to inp and inn. The loop bench instantiates the leaf cells itself and opens both feedback paths at these ends, so the Tian probes sit at matched points without a copy of the core netlist.

### 1.2 VOCM made in the bias generator

The plan allowed bunta_cmfb only vdd or nbias for its reference. A vdd/4 divider was drawn first and gave 0.405 V at 1.62 V and 0.495 V at 1.98 V, the whole ±10 % window before any amplifier offset. VOCM therefore comes from bunta_bias, and bunta_bias and bunta_cmfb each have a vocm port. The first cut made it as a res_high_po carrying a quarter of Icgm and a quarter of Ivgs, which held the locked corners but missed at the crossings (section 2.9). It is now a current-mode bandgap of the Banba kind, whose output is

VOCM = (13/16)·(R3/R1)·(VBE + (R1/R0)·VT·ln 24)

with one vertical pnp against 24, and every resistor a string of one 30 kΩ res_high_po unit (R0 2 units, R1 15, R3 6). It has its own start-up device, and the startup bench judges its current.

### 1.3 pMOS VSG/R cell

The plan's VGS/R cell forces an nfet_01v8 VGS across a resistor. In the kit's models the nMOS VGS at 20 µA falls only about −0.12 %/K (nfet_01v8_lvt, 64/1 µm, −0.6 mV/K at 0.48 V), so Ivgs fell −0.18 %/K instead of −0.3 %/K. The cell now holds the VSG of a wide pfet_01v8_lvt (XMPA, 64/1 µm, weak inversion), which falls about −0.33 %/K, so Ivgs falls about −0.38 %/K from 27 to 125 C.

### 1.4 Input pair length

M1 is 300/0.25 µm rather than 180/0.15 µm. At the fast corner the short pair's output conductance (2.2 mS against 1/RD of 4.8 mS) made the bandwidth follow the tail current only as I1^0.3 (a hand run of the ac deck at ff_cold and 50 C), so no slope code could flatten it (section 2.6).

### 1.5 Low-Vt followers and longer feedback segments

The followers are nfet_01v8_lvt, 120/0.5 µm, which lifts g2 and the stage-2 source s2 by about 0.12 V against standard-Vt devices. Each feedback segment is 14.6 µm long, 1.8 kΩ, against the plan's 1.5 kΩ. The low-Vt followers and a first lengthening to 12.7 µm answered the transimpedance and M2 misses at fast, 1.62 V and 125 C (section 2.25). The second lengthening meets the sensitivity stretch row (section 2.37), and the followers were widened from 80 µm to keep M2b's margin under signal (section 2.43).

### 1.6 Tail DAC of four fixed units

The magnitude DAC has 4 fixed units and binary units of 1, 2 and 4, so the tail runs from 4 to 11 units. Each unit is 32 separate fingers of 2.5/0.5 µm, drawn as copies of the replica's own finger, so that the replica's 1/32 share holds for the kit's threshold shift as well (section 2.17). The replica drain is held near tail1 by a cascode whose gate sits one VGS above tail1.

### 1.7 Estimated wire loads and the configurations

bunta.spice adds the core's estimated wire loads on its ten ports, scaled by the parameter core_wires that each configuration sets. The estimates are the port capacitances of the redrawn core's extraction, rounded, and they read the bandwidth about 0.7 % below the extracted core at ss_hot and ff_hot. signoff/bunta_schematic.toml sets core_wires to 1 and simulates every cell from its schematic, at the locked corners and the twelve crossings. signoff/bunta.toml sets it to 0 and simulates the extracted core with the other four cells from their schematics. signoff/bunta_core.toml signs off the drawn core alone.

### 1.8 Model blocks probed in the trimmed circuit

The model's stage transfers are taken inside the whole trimmed circuit, from the photocurrent to g2 and from g2 to the output as the ratio of the two node voltages, so each stage sees its real load, bias and common-mode loop. Stage 2 is driven from g2 alone, so the ratio is its own transfer. The assembled model's bandwidth is compared with the circuit's response from the photocurrent to the output, taken from the same AC sweep as the fitted stage transfers, so the row model_bandwidth shows how closely the fit follows its own data. The row model_eye_agreement compares the model where it was not fitted. The model's bit-centre eye at the prbs bench's 2 µA and 8 µA PRBS7 records is held within 10 % of the eye of a transient of the trimmed transistors, with the model's noise off, since ngspice's devices are silent in transient. The fits are Levy's linear least squares with Sanathanan-Koerner weights, which return a known two-pole or one-pole response exactly.

### 1.9 ibtest in operation

In operation ibtest is tied to vss, which turns the replica off. The tester holds it at 0.9 V only while it trims the die at 27 C and 1.80 V. Every bench runs with the tie, and benches/trim.inc sets the tester's 0.9 V again after each reset of the trim, because ngspice's reset restores every alter. With the pin on vss the replica drain sits at 0 V and no junction is forward-biased, and the supply current at tt is the same as with the tester at 0.9 V (4.2443 mA).

### 1.10 Figures of named devices

Extraction renames devices and every net that carries no label, so no deck that signoff/bunta.toml runs reads a device by name. The trim and the model bench read only i(vibtest) and node voltages, and the startup bench judges the tail current through the drop on RD (vdd less the mean of d1p and d1n), the constant-gm current through the voltage on its resistor (net rs), the VSG/R current through the drop on its resistor (vdd less gv), VOCM and the output common mode. The figures of named devices are taken by the headroom, tail_trim and startup_devices benches and the block benches, which only signoff/bunta_schematic.toml runs. A capacitance-only extraction leaves every DC current unchanged, so those figures hold for the drawn cells. The nets that a nodeset or a probe names in a deck of signoff/bunta.toml are ng, pg, rs, gv, nd, nv, refp, refm, qa, qb, reft and refn in bunta_bias, and ports elsewhere, and each drawn cell must label them. ngspice 45 only warns about a nodeset on a missing net and goes on, so the startup bench reads every nodeset net back after its operating point and stops when one is missing.

## 2 Failures and fixes

### 2.1 The kit's mult parameter

The follower sinks were first drawn with `mult=18` and carried one eighteenth of the intended current. In the kit's subcircuits `mult` only scales the mismatch, and the device count is `m`. The sinks carry `m=18 mult=18`.

### 2.2 CMFB output range

The CMFB error amplifier first drove the gate of the stage-2 tail M7 directly, and its pMOS pair could not pull vctl far enough to reach the gate voltage that M7 needs. The amplifier now drives an nMOS (XMC) into a pMOS diode (XMD) that M7 mirrors 10:1, so vctl sits inside the amplifier's range.

### 2.3 Follower noise

The first noise run gave 81 nA at tt, with the followers' 1/f noise and the M2 thermal noise ahead of RF. The followers were made 80/0.5 µm for gate area and stage 2 was given 0.39 mA a side, which brought the noise to 49 nA at tt (48.7 nA in the `signoff run` at commit 63f09f9).

### 2.4 VGS/R cell with no operating point

With an nfet_01v8 reference and pfet_01v8 mirrors, the stack of pMOS VSG, follower and nMOS VGS did not fit in 1.8 V, so the cell had no running solution and sat in a state fed by its start-up device. Low-Vt devices gave the stack room. With the pMOS cell of section 1.3 the same happened at ss_cold, where the follower XMPF, with its bulk on vdd, lost its headroom to body effect. XMPF now sits in its own n-well on gv.

### 2.5 VGS/R cell oscillation

The first supply bench gave 2.7 mA instead of 4.3 mA, and the transient showed the VGS/R loop oscillating between zero and full current. The loop has two high-impedance nodes and a large gate capacitance on the reference node. A 5 pF MIM capacitor on nd now sets the dominant pole, the reference node carries only the cell's own devices, and the bias block bench prints the lowest and highest nd over the last microsecond of a start-up transient.

### 2.6 Slope range at the fast corner

The tempco bench first showed bandwidth slopes of the same sign at codes 0 and 7 at ff_cold (−0.31 and −0.08 %/K), so `make slope-table` failed. Three causes were found and mended in turn.

- The slope units copied the VGS/R reference at a drain voltage that moved with temperature, so the code-7 current at 27 C came out 8 % above the intended mix and its slope fell short. Ivgs is now copied from the diode XMND and turned round in a pMOS diode.
- Ivgs fell too slowly (section 1.3).
- The short input pair (section 1.4).

Units of Icgm/2 instead of Icgm/4 were also tried. They widened the slope range, but they moved the 27 C current so far from code 4 at the poly corners that the magnitude trim ran out of range at ff, so the plan's quarters were kept.

### 2.7 Slope-table indexing in ngspice

With a one-row slope table, the in-deck trim stopped with "indexing a scalar", because ngspice refuses to index a vector of length one. benches/trim.inc reads a one-row table whole.

### 2.8 Simulator settings outside signoff

`signoff sim` runs ngspice with `set ngbehavior=hsa` in its start-up file. A deck rerun by hand without it gave a different constant-gm current (31.1 µA against 29.5 µA at ff_cold, 50 C) and a slope of the opposite sign at code 7. Decks run by hand must use the same start-up lines.

### 2.9 Output level at the crossings

The first cut's VOCM = R·(Icgm + Ivgs)/4 missed ±10 % at four crossings, from −25.8 % (ff, high poly, 1.62 V, 125 C) to +12.6 % (ss, low poly, 1.62 V, 125 C), because Icgm·R goes as 1/(kn·R) and follows the poly and MOS corners on their own. The bandgap of section 1.2 holds the output common mode within −1.33 % to +1.45 % at the locked corners and the crossings (CI run of `signoff run signoff/bunta_schematic.toml` at commit 5469a51).

### 2.10 Second resting state of the bandgap

With equal R1 arms and both junctions off, qa equals qb at any current, so the amplifier's offset decided whether the cell climbed to its operating point. R1 at qb is one unit shorter than R1 at qa, so qb sits below qa before the junctions turn on and the loop can only raise the current.

### 2.11 Bandgap loop unstable

The first reference amplifier was a pMOS pair with an nMOS driver into a pMOS diode, and its loop had a negative margin, with about 10 pF of mirror gates on a 12 µS diode node. An nMOS pair now drives refp directly, which is the dominant node with a 3.2 pF MIM capacitor, and the margin is 64 to 73 degrees.

### 2.12 Bandgap mismatch

The first sizing, low-Vt pMOS mirrors of 16/4 µm and 8 emitters, gave σ(VOCM) of 2.1 %, because the kit's low-Vt pMOS has about three times the threshold mismatch of nfet_01v8. Longer mirrors and 24 emitters bring it to about 0.7 %.

### 2.13 Slow bandgap start-up

With its source on qa, the reference's start-up device acted as a follower that gave only about 1 µA, and the cell took 5.7 µs to settle. With the source on vss and a 4 µm channel the whole circuit settles in 1.4 to 2.5 µs at the locked corners (same CI run).

### 2.14 Spread of the tail reference

σ(R0) was 5.6 % over 30 samples at tt, because the constant-gm and VSG/R devices and their copies were small. Their mirrors are now 48/6 µm and the VSG/R devices have twice the width and length, which brings σ of Iref from 5.2 % to 2.2 %. Lengthening XMN1 and XMN2 to 4 µm instead steepened Icgm at ff and moved the best slope code to 3 at ff_cold, so that pair is widened at 2 µm with XRCGM cut by √2. XRCGM was later redrawn 2.85 µm wide (section 2.40).

### 2.15 VSG/R cell squeezed at slow, low poly and cold

At ss, low poly, 1.62 V and −40 C, nd sat at 0.054 V, XMNM was in triode and the cell's loop gain fell below one. XMPF is now 128/0.5 µm, which lowers its VSG and leaves nd at 0.18 V there.

### 2.16 Magnitude span

With 7 fixed units the DAC spanned R0 from 55.8 to 111.6 µA, the crossing dies sat on the end codes, and a die outside the span was trimmed with its error left, silently. A DAC of 4 fixed units spans 2.75 to 1 and covers R0 from 47.6 to 156 µA. Both the tester and the in-deck trim refuse by name a die that no code brings within half a step. The widest half step is now 12.5 %, at code 0.

### 2.17 Replica tracking

Tail current over the replica reading ran from 31.6 to 33.6 over the codes. Besides the unequal finger widths and the replica drain at 0.9 V against about 0.6 V on tail1, the kit's corner threshold shift follows the width of the whole instance, so one 2.5 µm finger differs from the same finger inside a 32-finger device by +2.4 % at ss_hot and −3.8 % at ff_cold. Each tail device is therefore 32 copies of its replica's finger (m=32 on the kit device, with mult=32 so the mismatch draw covers the copies' area), and a cascode holds the replica drain near tail1. The ratio is now 31.86 to 32.13 at every corner and crossing (tail block bench, section 4).

### 2.18 Slope-code shift of the tail

One slope step moves the trimmed tail by 5.3 to 6.3 % on the slow and fast dies, about twice the 3 % that the plan expected. The tail_current row therefore allows half the widest magnitude step plus one slope step, ±18.8 %.

### 2.19 Tail probe in the loop bench

The loop bench instantiates the cells without the xbunta level, so the trim's tail probe did not resolve there. benches/trim.inc takes the instance path from the variable trim_tail, which defaults to xbunta.xtail.

### 2.20 Row verdicts in the Tcl tools

`signoff sim` exits non-zero when any row of the bench misses, which stopped the tester comparisons and the slope table while the ocm fix was pending. Both now judge the run by its own new log and require the figures they need.

### 2.21 Metal1 area at unused gate contacts

The kit's generator draws contacts at both ends of the pMOS gates and alternates the gate contacts of 0.25 µm nMOS fingers, and the unused contacts failed the metal1 minimum area. M2 and M7 are drawn without bottom contacts, and the input pair's bottom contacts get a metal1 patch.

### 2.22 Metal3 area on the d1 straps

The list of bus heights was not sorted, so each d1p and d1n strap stopped short of its second-row bus and left its vias alone. The list is sorted before the straps are drawn.

### 2.23 LVS after a size change

LVS failed with RF at 25.4 µm in the schematic against 23.8 µm in the layout, after the segments were lengthened. The size table at the top of layout/core.tcl holds every device size, and LVS adds segment lengths in series, so any change that misses the table shows there.

### 2.24 A capacitance slip that a row can see

A plain misrouted wire adds only about 0.1 fF per µm, too little for the cmrr row at a plausible length. The core has a vss metal1 and vdd metal3 ring whose metal2 track is empty, and a wire there gets about 1 fF per µm, so the planted unmirrored route of inn and fbn carries about 300 fF more than inp (357.6 fF on inn and fbn against 55.5 fF on inp and fbp in the extraction of the CI run at commit 5469a51).

### 2.25 Transimpedance and M2 at fast, 1.62 V and 125 C

At ff, low poly, 1.62 V and 125 C the first cut gave 71.15 dBΩ, with 0.065 V of M2 saturation margin, and with VOCM held at 0.45 V on the high-poly die the M2 margin would have fallen to about zero. The d1 level drops with the hot tail current while the follower VGS and the M2 VSG also fall, so s2 sits lowest there. Low-Vt followers raise s2 by about 0.12 V, which the stage-2 tail can spare, and the longer feedback segments add 0.55 dB. In the CI run at commit 5469a51 the smallest M2 margin is 0.097 V (ff, high poly, 1.62 V, 125 C), the smallest M7 margin 0.090 V (ss, low poly, 1.62 V, −40 C), and the smallest transimpedance 73.23 dBΩ (ff, low poly, 1.62 V, 125 C).

### 2.26 Drain rails not mirrored in the core

The first drawn core had both drain loads to the left of the feedback row, so the d1n rail ran 57 µm against 29 µm for d1p, over the heads of the fbp and fbn segments, and extraction showed d1n 6 fF above d1p. With A B B A feedback segments no routing could mirror the two drain ends. The drain-load pair now sits at the centre of the feedback row, which keeps its A B B A order around it, and each drain reaches its loads through mirror-image metal2 rails clear of every contact head. d1p and d1n now extract at 104.1 and 104.5 fF, and the core is 3.9 µm wider.

### 2.27 CMFB tail in triode at 1.62 V and −40 C

The CMFB amplifier's standard-Vt pMOS pair needed a VSG near 1.1 V at ss and −40 C, which left its tail XMB3 with 0.07 V of VDS and 3.5 µA instead of 10 µA at ss_cold, although the loop still held its margin. A low-Vt pair alone then pushed the pair itself into triode at 125 C, because vctl sat 0.55 V high. The pair, its mirror load and the drive XMC are now low-Vt devices, and XMC is 96 µm wide, so vctl sits near 0.43 V when hot. The schematic configuration holds both the tail and the pair to 50 mV of saturation margin.

### 2.28 Wire loads of the extracted configuration

Once the core's estimates were scaled to zero for the extracted core, the routes between the cells, which are not drawn, had no load at all. The estimates are now split into routes between the cells, present in every configuration, and the core's own wires, which extraction replaces. The core's estimates keep the couplings that act across a gain (d1 to its own input, g2 to its stage-2 drain, and between the two halves) as couplings, since lumping them to vss read about 2 % of bandwidth high against the extracted core.

### 2.29 Start-up cases that the benches cannot show

With the gate of the VSG/R cell's start-up device tied to vss, the startup bench still passes at tt, ss_cold and ff_hot, and a cell held off for 20 µs and then released restarts from leakage within 80 µs. The kit's models give that cell no stable zero state, so its start-up device cannot be shown to be needed, and the planted start-up fault is aimed at the constant-gm cell instead. That fault self-starts at ff_hot (2.7 µs) and is caught at the other four corners. On a 1 µs supply ramp at tt, VOCM peaks at about 1.0 V, 0.4 µs after the end of the ramp, before the bandgap loop settles, and the output common mode is inside the 2 % band of the startup row 1.5 µs after the ramp.

### 2.30 Euler step in the model

A forward or semi-implicit Euler step of the model's two-pole stage moves the damping of its poles by about ω·dt, 1 to 4 % at a 10 ps step, which is too close to the 1 % gain check of the model's testbench and uses up part of the 10 % bandwidth agreement. Each section is now stepped exactly for an input held over the step, from the matrix exponential worked out at start-up. The impulse response then matches the analytic |H| within 1e-7 at 1 GHz, for Q1 above and below 0.5.

### 2.31 Include search in Icarus

Icarus looks for an `include` file beside the including file only with `-grelative-include`, so a shared include of the section step would have broken the compile line of the model bench. Each module holds its own copy of the step task.

### 2.32 Seed of the model's noise

Parameters are fixed at compile time, but the model bench and the eye pass their seed with `+seed` at run time. The testbenches write it into the model's seed variable just after every initial block has run.

### 2.33 Length of the eye record

`$dist_normal` costs about 2.5 µs a call in Icarus 13, and the model draws three a step, so 10⁵ bits at a 10 ps step would take about 17 minutes a record. The eye runs at 41.667 ps, 160 steps a bit, where the exact section step holds the transfer, and the sampled noise density stays within 1.1 % up to 1 GHz. The records of `make eye` run `EYE_JOBS` at a time, four by default, and `make eye EYE_JOBS=2` took 26 minutes at commit 08ec5e8, of which 854 s were records.

### 2.34 Flicker noise in the model

The model's input current noise is white, and the transistors' noise rises below about 10 MHz with the flicker noise of the pair, to about 25 pA/√Hz at 10 kHz. The fit of the white part and the f² part is therefore taken from 10 MHz to 1 GHz. Below 10 MHz the model reads low, so its noise to 100 MHz is about 1 nA under the transistors' (43.3 against 44.3 nA at tt). After the reference receiver the filtered σ of model and transistors still agree within 1 % at every corner of both configurations in the CI run of f37fc2e.

### 2.35 Noise of stage 2 taken apart from stage 1

Stage 2's own noise is what the output carries beyond the g2 noise passed through the stage-2 gain, So² − |H2|²·Sg2², so it needs no bench with g2 held by an ideal source. Referred back to g2 it is flat at 2.8 nV/√Hz at tt from 10 MHz to 3 GHz, and the median over 10 MHz to 1 GHz is taken. Above about 3 GHz the stage-2 transfer flattens at 0.37 V/V through the gate-drain capacitance of M2, which the one-pole form leaves out. This part lies far above the reference receiver.

### 2.36 Curve benches in ngspice

In a control block, `compose v values -40 -25 -10` reads its list as one expression and made a single value of −75, and `wrdata` refused columns of different lengths and wrote no file. The temperatures of the curve bench are built as `15*vector(12) - 40`. `meas` fails on the spectrum of `.noise`, so the noise curve bench reads the spectrum with an index loop over `frequency` after `setplot previous`. gnuplot only warns about a missing data file, and `set output` empties the PNG before a later error, so each plot script counts the rows of every file with `stats` and stops before it opens the PNG.

### 2.37 Sensitivity stretch row at ff_hot

The model bench on the extracted core gave −26.73 dBm at ff_hot against the stretch limit of −27 dBm (CI run of f37fc2e), and on the schematic it also missed at ss_lowpoly_1v62_hot (−26.64 dBm), ff_1v62_hot (−26.66 dBm) and ss_lowpoly_1v98_hot (−26.70 dBm). At ff_hot the white input noise of stage 1 was 4.71 pA/√Hz and stage 2 added 1.84 pA/√Hz referred to the input (EO2 over A2·ZT1·AF in the fitted model). The two feedback resistors alone gave about 3.7 pA/√Hz at 125 C, a little over half of the power, and the pair's and RD's noise is referred to the input through RF as well, so a longer RF lowers both. The bandwidth falls at once, though, and more tail current or a larger RD would take the drop across RD out of the M2 stack, which had under 0.1 V to spare at ff, high poly, 1.62 V and 125 C.

Three trades were tried on the schematic, with `signoff sim signoff/bunta_schematic.toml model` at the two corners of worst sensitivity and `ac` and `headroom` at the corners of least bandwidth and margin, on a scratch copy of commit 9a687a1. They are listed below.

| Attempt | ff_hot (dBm) | ss_lowpoly_1v62_hot (dBm) | Bandwidth, ss_hot (MHz) | Bandwidth, ff_highpoly_1v62_hot (MHz) | Other effect |
|---|---|---|---|---|---|
| As landed, RF segments 12.7 µm | −26.73 | −26.64 | 130.6 | 127.2 | |
| 1, RF segments 14.6 µm | −27.15 | −27.07 | 116.3 | 113.0 | least transimpedance up from 73.23 to 74.36 dBΩ |
| 2, RF segments 15.2 µm | −27.28 | −27.20 | 112.3 | 109.2 | |
| 3, RF segments 14.0 µm and RD 3.45 µm long | −27.02 | −26.93 | 125.4 | 122.2 | M2 margin at ff_highpoly_1v62_hot 0.069 V, tail margin at ss_hot 0.150 V |

RD spends the M2 headroom for little noise, so attempt 3 was dropped. Attempt 2 leaves the bandwidth 9 % above its limit at the worst crossing, before the other cells are drawn, so attempt 1 was taken. It pushed M2b under the largest signal below its 50 mV (section 2.43), which wider followers mended, and they raised the transimpedance and the sensitivity a little further. In the CI run of the final design the stretch row is met at every corner of both configurations (README).

### 2.38 Clipping sweep past its peak

The model bench first required both ends of the ±400 µA clipping sweep to be flat within 5 % of the midband slope. At ss, low poly, 1.62 V and −40 C the output peaks at +0.75 and −0.79 V and then droops back by 0.36 mV per µA as stage 1 saturates as well, 5.2 % of the midband slope, and the bench stopped. The check now refuses only an end that is still rising, and the smaller of the two peaks is the swing.

### 2.39 Two measures of the same bandwidth

The model bench first took the transistors' bandwidth in Tcl at half power (3.01 dB) from its AC table, while the blocks deck already measured it 3 dB down as the ac bench does, and printed that figure unused. Its transistors' bandwidth read about 0.2 % above the bandwidth row. The bench now takes the deck's measure, and the model's bandwidth is taken 3 dB down from its impulse response, so both sides of model_bandwidth use the ac bench's definition. The σ integral also accepted a noise table that stopped short of 10 kHz to 10 GHz, and would have read low. It now refuses one. The datasheet's AC curve was drawn by a copy of the ac bench, and the ac bench now writes it itself.

### 2.40 Drawable bias resistors and capacitors

Magic draws res_high_po only at fixed widths and a MIM only up to 30 × 30 µm, and netgen compares each MIM's w and l rather than adding up units. XRCGM (2 µm wide) and XRVGS (1 µm) could not be drawn, and XCVGS (50 × 50 µm), XCREF (40 × 40 µm) and XCC (38 × 38 µm) would have been drawn at 30 × 30 µm. XRCGM is now 2.85 × 53.52 µm and XRVGS two segments of 1.41 × 58.71 µm, each sized for the same resistance including its heads (6248.6 and 27640 Ω against 6248.7 and 27642 Ω). XCVGS, XCREF and XCC are four units each of 24.93, 19.93 and 18.93 µm square, sized for the 0.15 µm edge that the MIM model adds to each side. Icgm and Ivgs at tt moved by under 0.01 % (20.2416 and 20.8209 µA, block_bias bench). The trimmed tail on the poly-corner dies moved by up to 0.4 %, because the wider resistors follow the poly line-width shift less. `make slope-table` gave the same codes, with R0 of 72.49, 88.44 and 114.97 µA.

### 2.41 Bandgap amplifier tail

XNT, 16/8 µm, had 22 mV of saturation margin at ss, low poly, 1.62 V and 125 C, with 0.12 V of overdrive and reft at 0.14 V. XNT and its diode XNTD are now 64/4 and 32/4 µm, eight times wider for their length, which gives at least 73 mV.

### 2.42 CMFB pair, mirror side

XMA had 45.8 mV of margin at ff_hot, because the 8/1 µm mirror diode put ota 50 mV above vctl. Mirror devices of 16/1 µm give at least 89.7 mV, at ff_hot in the signoff runs of commit 4312327. They cost 1.6 to 3.1 degrees of CMFB phase margin, and the better balance moved the output common mode down by 0.5 to 1.5 points.

### 2.43 M2b under the largest signal

The row headroom_m2_signal takes M2b's margin with the largest PRBS photocurrent, 8 µA, held as DC, plus the current that gives the worst differential offset of the mismatch runs (19.4 mV at the output) in the direction that raises outp. With the first feedback segments M2b had 53.9 mV at ff, high poly, 1.62 V and 125 C. The longer segments of section 2.37 raised the transimpedance and the swing, and M2b fell to 49.4 mV there in the schematic run of commit 65a2ca4. Since M2's margin is close to V(g2) + |Vtp| − V(out), whatever its overdrive, only a higher g2 helps. The followers were widened from 80 to 120 µm, which lowers their VGS and raised the margin to 74 mV. The M7 margin at ss, low poly, 1.62 V and −40 C fell from 0.090 to 0.069 V in exchange.

### 2.44 Replica cascode at the trim

On a die that reads high (fast, high poly), tail1 sits at 0.79 V at 27 C and 1.80 V with magnitude code 0, and the replica cascode then has 15 mV of margin against the tester's 0.9 V. That reading lies far from the 78 µA target. The row headroom_replica_cascode is therefore judged at the readings that decide the trim, R0 at the reset codes, the picked magnitude code and its two neighbours, and the trimmed codes, where it had at least 65 mV (61.8 mV since section 2.54). The headroom bench prints the margin at all eight codes.

### 2.45 ngspice control language

A nodeset on a missing net gives only a warning. `reset` restores every `alter`. A vector made by `let` is lost once a later analysis makes a new plot, so values are carried across analyses as variables. `set` lower-cases its value, and `c` is the speed of light, so a capacitance vector named c read 2.998e8. `${name}` does not expand, and names are built as `cap_{$port}_ff`. signoff and ngspice read an `.include` wherever it stands, also inside a loop of a control block, relative to the including file.

### 2.46 Operating point by the transient fall-back

When op, gmin stepping and source stepping fail, ngspice 45 runs a transient operating point, and if that succeeds it makes an op plot like a good one. A divider forced into it with `optran 0 0 0 100n 10u 0` read 0.4999998 V and passed the check that the plot is new. The model bench now refuses any ngspice log that holds "Transient op started", an error line, "simulation(s) aborted", "timestep too small" or "operating point failed", as the trim tester does. It also writes the same start-up lines as signoff, `set numdgt=10` included, which it had left out.

### 2.47 Cost of the model's bandwidth

The model's bandwidth is taken as the decks take it, 3 dB below the reading at 1 MHz at the first falling crossing. Scanning the impulse transfer on a grid of 40 points a decade took 10 s of Tcl at 65536 samples, and cutting the impulse tail below 1e-12 of its peak gives the same answer in 0.85 s. The transistor records of the eye comparison add about 50 s to each run of the model bench (142 s against 92 s at tt).

### 2.48 Supply ring and edge pins of the core

A first supply ring of 3 µm, with vdd only above the resistor row, left no room for a route of 150 fF for the planted cmrr fault, and pins crossing the ring on metal2 would have cut the ring's empty metal2 track. The ring is 4.5 µm wide again, vss on metal1 under vdd on metal3 all round, the signal pins cross it on metal4, and M7's vdd enters the ring on metal3. The top level must therefore join the core on metal4.

### 2.49 Wide metal3 spacing

The tail1 riser of the redrawn core ended 0.4 µm from the vdd ring and failed met3.3d, because metal3 over 3 µm wide needs 0.4 µm to a neighbour. The riser now ends 0.52 µm inside the ring.

### 2.50 Crossovers of the stage-2 tracks

The stage-2 output and gate tracks trade places at the core's axis so that both sides see the same wiring. With outp jumping, the extracted outp and outn differed by 0.30 fF and g2p and g2n by 0.70 fF. Choosing which net jogs and which jumps brought them to 0.02 and 0.43 fF. In the drawing as it stands outp jogs on metal2 and outn jumps on metal3, and a scratch copy with the output pair the other way round read 0.29 fF again at commit c027599.

### 2.51 Size of a layout slip

Gate tracks of stage 2 that do not trade places differ by only 0.88 fF, and a thin wire slipped to one side adds 1 to 5 fF, so such slips pass the wiring_symmetry row's 3 fF only at its edge. The planted slip of that row ties the two dummies at the inn end of the input pair to the inn strap beside them, which adds 24.5 to 31.8 fF to inn and still passes DRC and LVS, since LVS drops a dummy whose terminals are shorted.

### 2.52 Via margin of M7

The drain stripes of M7 first carried one via1 each, which met the current rule with no margin (6 cuts for 0.49 mA a half). Each stripe now has two.

### 2.53 Feedback midpoints drawn apart

The wiring_symmetry row reads only ports, so it could not see that the two feedback midpoints were drawn differently. rfa ran on metal2 over 39 µm from RFa2 to RFa1, and rfb on metal1 over 33 µm between the inner heads of RFb1 and RFb2. rfa had 0.56 fF more to vdd and 0.30 fF more to vss. Both midpoints now share two metal2 tracks 0.6 µm wide over the top heads, 1.2 µm apart, which trade places at a quarter and at three quarters of the row. Each net thus runs half its length on each track, jogs once on metal2 and jumps once on metal3, and both jumps lie on the high track. A single crossing at the axis left the net that jumps 0.15 to 0.17 fF more to vdd. With rfa on the low track over its own outer heads the differences to vdd and vss are 0.04 and 0.06 fF, against 0.09 and 0.12 fF with the tracks the other way round, so that order was kept.

The capacitances of each midpoint, from `signoff extract signoff/bunta_core.toml bunta_core` at commit 07412e3 (before) and c027599 (after), are listed below in fF. The two orders of the tracks share most of the remaining difference to vss, which therefore lies in the heads, since RFa's outer heads sit beside the vss-tied dummy segments.

| Net | rfa, before | rfb, before | rfa, after | rfb, after |
|---|---|---|---|---|
| vdd | 1.273 | 0.709 | 1.127 | 1.167 |
| vss | 4.596 | 4.296 | 3.640 | 3.579 |
| s2 | 0.203 | 0.293 | 0.262 | 0.277 |
| g2p | 0.007 | 0.000 | 0.001 | 0.008 |
| g2n | 0.008 | 0.000 | 0.009 | 0.000 |
| outp, outn | 0.001 each | 0.000 | 0.001, 0.000 | 0.000, 0.001 |
| The other midpoint | 2.695 | 2.695 | 4.626 | 4.626 |
| Total | 8.785 | 7.993 | 9.667 | 9.658 |

The coupling between the midpoints rose to 4.6 fF. It counts twice in the differential mode, so each midpoint sees about 14 fF in all, which with the two 1.8 kΩ halves in parallel puts a zero in the feedback at about 12 GHz, far above the band. `make layout` on this drawing ended SIGNOFF PASS with wiring_symmetry at 0.427 fF and the core configuration's bandwidth row at 117.65 MHz (ss_hot), and both layout faults still apply, pass DRC and LVS, and are caught (section 2.55 gives the figures).

### 2.54 Level-shift feed of the replica at the trim

XRFEED mirrors the 4 µA of XRSINK into XRLEVEL, which sets the replica cascode's gate one VGS above tail1. At the trim (27 C, 1.80 V, ibtest at 0.9 V) its drain sits 1.51 to 1.57 V above vss at tt at codes 1 and 0, since tail1 is highest at the lowest codes, and those are deciding codes on a die that reads high. The new row headroom_replica_feed judges XRFEED at the same codes as the replica cascode (section 2.44). With the 4/2 µm devices XRFEED read −5.4 mV on the fast die at code 0, a neighbour of its picked code 1, so it was in triode, and 69 mV at tt. XRDIODE and XRFEED were widened to 16/2 µm, which lowers both their VDSAT and the diode's VSG, and the row now reads 109 mV at worst. With the change the replica cascode's margin fell from 65.0 to 61.8 mV on the fast die and by 1.5 mV at tt.

The headroom bench was run with `signoff sim signoff/bunta_schematic.toml headroom --corner NAME` at commit c027599, and with the earlier devices in the same bench, at the corners below (V). The fast dies share one state at the trim, so ff_cold, ff_hot and ff_1v62_cold read the same replica figures. ss_lowpoly_1v62_cold was run as well because it picks code 0.

| Corner | Picked code | headroom_sink | headroom_m2 | headroom_replica_cascode | headroom_replica_feed | headroom_replica_feed, 4/2 µm |
|---|---|---|---|---|---|---|
| tt | 2 | 0.659 | 0.653 | 0.110 | 0.168 | 0.069 |
| ff_cold | 1 | 0.908 | 0.916 | 0.062 | 0.109 | −0.005 |
| ff_hot | 1 | 0.657 | 0.424 | 0.062 | 0.109 | −0.005 |
| ss_cold | 4 | 0.541 | 0.741 | 0.207 | 0.274 | 0.188 |
| ff_highpoly_1v98_cold | 4 | 0.890 | 0.870 | 0.159 | 0.249 | 0.160 |
| ff_1v62_cold | 1 | 0.611 | 0.625 | 0.062 | 0.109 | −0.005 |
| ss_lowpoly_1v62_cold | 0 | 0.585 | 0.812 | 0.110 | 0.133 | not run |

headroom_sink and headroom_m2 now take the smaller margin of XMSa and XMSb and of M2a and M2b. Without mismatch and without light the two sides read the same, so these figures did not change. The replica rows were run again at tt and ff_cold, and replica_tracking_codes also at ss_cold, where it was worst. They are listed below in %, with the 4/2 µm devices first.

| Row | tt | ff_cold | ss_cold |
|---|---|---|---|
| tail_current | −2.40, −2.40 | +6.37, +6.37 | |
| tail_current_mismatch, worst of 30 | −8.40, −8.40 | +12.48, +12.48 | |
| replica_tracking | −0.082, −0.097 | −0.215, −0.237 | |
| replica_tracking_codes | 0.439, 0.455 | 0.490, 0.502 | 0.757, 0.657 |

### 2.55 Layout faults on the redrawn midpoints

The new midpoint tracks shifted the lines of layout/core.tcl, so both layout fault patches were cut again at the new line numbers with the same changes. On patched scratch copies of the drawing of commit c027599 `signoff run signoff/bunta_core.toml --only drc,lvs` passed. unmirrored_inn gave 23.57 dB of cmrr at tt without mismatch samples (`signoff sim signoff/bunta.toml cmrr --corner tt --samples 0`), with 109 fF more on inn and 186 fF more on fbn than on inp and fbp. inn_dummies_on_strap gave 28.1 fF of wiring_symmetry at tt, and 24.5 to 31.8 fF over the corners in the fault check of `make layout`.

### 2.56 Power-down clamps and the output level

The power-down switches of bunta_bias and bunta_cmfb hold gate and bias nodes only. An off switch leaks into the node it guards, and the reference amplifier output refp, the VSG/R loop node nd and the CMFB output vctl are high-impedance nodes, so their clamps are 8, 4 and 4 µm long. The output common mode at ff_hot from the ac bench (`signoff sim signoff/bunta.toml ac --corner ff_hot --samples 0`) was −0.0890 % at commit 07412e3, before the mode, −0.0890 % with the clamp lines deleted and −0.0894 % with the clamps, at commit 9369d07. The clamps therefore move the output level by 0.002 mV. gv is left unclamped, as planned.

In the power-down bench the supply current rings from step to step by about ±10 nA around its mean once the mode has settled, which is the trapezoidal integration acting on the supply source and not a current of the circuit. The figure is the mean over 2 µs, which the ringing does not move.

### 2.57 Start-up device of the VSG/R cell when hot

With the gate of XSTART_VGS tied to vss in a copy, the wake-up at tt, ss_cold and ff_cold never settled within the 15 µs after the release, and the bench gave its whole run, 39 µs. At the hot corners the VSG/R cell restarted from leakage alone, settling 5.37 µs after the release at ss_hot and 1.83 µs at ff_hot, within the 10 µs of the row. The planted fault dead_vgs_startup is therefore caught at the other three corners only. These figures come from the fault run of `make test` at commit e74f321.

### 2.58 Cost of CI

A first run of `.ci/run` with power-down and the new faults (clean clone of commit 2d6961e, empty HOME, 8-core machine) was green but took 1482 s against 20 minutes, with 9518 s of processor time, so it was bound by processor time and by the tail of its faults. Three causes were found in its run folders.

- A planted fault reruns its row one run after another. unmirrored_inn reran cmrr over its 30 mismatch samples, about 16 s each, and long_feedback reran the model bench at five corners, so the faults went on for 8.7 minutes after the specification rows. unmirrored_inn is now aimed at the new row cmrr_corners, the rejection of the nominal extracted core at the five corners (77 dB at ff_hot against 23.6 dB with the fault at tt), and long_feedback at model_own_bandwidth_typical, the model's own bandwidth at tt. model_own_bandwidth still holds every corner.
- Every operating point of the whole circuit fails plain Newton iteration and is found by gmin stepping. The bandgap loop alone and the core with its CMFB loop show it, and the open loops do not. Tighter or looser tolerances and more iterations did not help. The configurations now skip the first Newton attempt (noopiter), which took the schematic ac bench at tt from 8.0 to 7.2 s of processor time with the same figures to five digits.
- The in-deck trim found R0 by an operating point of its own and the final reading by another, both equal to readings of its sweep at slope code 4. It now takes them from the sweep, which saves one or two of its eleven operating points in every bench run, with the same codes and readings.

The model bench had been split into five ngspice runs side by side, which cut its wall time at tt from 153 to 95 s but raised its processor time from about 163 to 211 s, since each run loads the netlist and finds the operating point again. With the model fault down to one run, the bench now runs its blocks deck once after a trim of its own and runs its Icarus parts side by side, 176 s of processor time at tt (`signoff sim signoff/bunta.toml model --corner tt`), with every figure of model_figures.txt the same to six digits.

After these changes `.ci/run` on a clean clone of commit e74f321 took 1080 s with 7538 s of processor time. On a clean clone of commit 3f20d34, the same code with the documents brought up to date, it took 511 s with 3408 s of processor time, started on an 8-core machine whose load average was 0.07, and gave the same figures. The same code took 2.2 times the processor time in the run of e74f321, so that machine was likely not idle. In the run of 3f20d34 the longest benches a corner were the model bench on the extracted core, 155 to 169 s, the PRBS bench, 85 s, and the start-up bench, 54 s, and bunta's faults took 122 s after its specification rows.

### 2.59 Length of the eye record

The eye record now searches each of its three corners for the level at which the measured Q reaches 7.03, which adds runs of 10⁵ bits, and runs the model bench at all seventeen corners to find the crossing of the worst sensitivity. At 160 steps to the bit the record would have taken about 30 minutes, so the eye testbench steps at 40 to the bit (166.7 ps, against a reference receiver whose −3 dB point lies at 112.5 MHz). On 2×10⁴ bits of seed 1 at tt at the sensitivity level, the measured Q was 6.777 at 40 steps and 6.792 at 160 steps, 0.2 % apart. `make eye EYE_JOBS=4` at commit 7a4bd28 took 15 minutes on the 8-core machine.

### 2.60 Read-through of the fourth round's changes

The changes since commit 07412e3 were read again before landing: the netlist of bunta_bias whole and the changed devices of bunta, bunta_cmfb and bunta_tail, the benches powerdown, supply, startup, startup_devices and headroom with benches/running.inc, benches/settle.inc and benches/trim.inc against the rows that they feed, the model bench (tcl/model.tcl and benches/model/blocks.inc), tcl/eye.tcl with tests/eye.test, the planted faults and the signoff configurations. One transient of the powerdown bench at tt was plotted from a copy of its run folder's deck with the waveforms written out. Its first 12 µs are the power-up of the supply bench. The replica sweep of the headroom bench at ff_cold was read from its log. Five things were mended.

- The pd_output_level figure took the largest of the two outputs' maxima, so an output pulled below vss would have passed. It now takes the largest distance of either output from vss, from its maximum and its minimum. At tt the figure is the same, 2.687 µV, because the minimum is 2.49 µV above vss.
- Once the model bench ran its blocks deck only once, it still ran the trim in a deck of its own, ran its clipping sweep in two halves and joined them in Tcl, and gated each analysis by part flags, all left from the side-by-side runs. blocks.inc also still said that it ran more than once. The bench is back to one deck, the trim and then every block analysis, with one clipping sweep from −400 to 400 µA. The two tcltest cases of the join went with it. At tt with the core extracted every figure of model_figures.txt is the same to six digits, and the bench took 84.6 s of processor time, alone on the machine (`signoff sim signoff/bunta.toml model --corner tt`).
- tcl/eye.tcl held its own copies of the target Q, the extinction ratio, the responsivity and the reference receiver's corner, which the model bench's sensitivity also uses. It now takes them from tcl/model.tcl, so the eye record and the sensitivity row cannot drift apart.
- startup_devices found the running operating point a second time after benches/running.inc had found it. It now reads the device currents from that operating point, with the same figures at tt.
- `signoff sim` refused to judge pd_supply_current at tt alone, because 0.029 µA against 50 µA looked like a figure printed without its prefix. The figure is leakage printed in µA, and the powerdown bench now lists it in as_printed.

Not mended: tcl/eye.tcl and tcl/model.tcl each keep a runner for jobs side by side, with its own tests. The eye record queues up to EYE_JOBS runs with callbacks, while the model bench waits on named runs, and a shared runner is left for later work.

## 3 Slope table

`make slope-table` was run outside CI on the drawable bias cells, and its table is committed in 27e275a. It runs the tempco bench at tt, ss_cold and ff_cold, and picks for each die the code whose 50 C bandwidth slope lies nearest zero. The table holds code 4 for all three readings (R0 = 72.49, 88.44 and 114.97 µA). It was run again at commit 4312327, after the feedback segments and followers changed, and wrote the same table.

The slopes of every code at the three table dies and at one corner of each crossing die and supply are listed below, in %/K of the 50 C bandwidth. They come from the tempco bench of `signoff run signoff/bunta_schematic.toml` at commit 4312327, where each die runs with its own trimmed magnitude code.

| Corner | R0 (µA) | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|---|
| tt | 88.44 | −0.310 | −0.224 | −0.146 | −0.075 | −0.010 | +0.048 | +0.102 | +0.151 |
| ss_cold | 72.49 | −0.255 | −0.203 | −0.147 | −0.086 | −0.020 | +0.051 | +0.128 | +0.211 |
| ff_cold | 114.97 | −0.362 | −0.230 | −0.131 | −0.056 | +0.001 | +0.046 | +0.080 | +0.107 |
| ss_lowpoly_1v62_cold | 122.94 | −0.284 | −0.200 | −0.123 | −0.052 | +0.013 | +0.074 | +0.129 | +0.181 |
| ss_lowpoly_1v98_cold | 122.94 | −0.281 | −0.197 | −0.122 | −0.054 | +0.008 | +0.064 | +0.115 | +0.162 |
| ss_1v98_cold | 72.49 | −0.251 | −0.200 | −0.145 | −0.089 | −0.029 | +0.034 | +0.101 | +0.171 |
| ff_highpoly_1v62_cold | 68.46 | −0.365 | −0.257 | −0.165 | −0.085 | −0.017 | +0.042 | +0.093 | +0.138 |
| ff_highpoly_1v98_cold | 68.46 | −0.354 | −0.251 | −0.163 | −0.090 | −0.027 | +0.027 | +0.072 | +0.112 |
| ff_1v62_cold | 114.97 | −0.369 | −0.234 | −0.132 | −0.053 | +0.008 | +0.055 | +0.092 | +0.121 |

Code 4 is nearest zero on every die except the fast, high-poly die at 1.98 V, where code 5 is nearer by 0.0004 %/K (+0.0266 against −0.0270). The fast, high-poly die reads 68.46 µA, close to the slow die's 72.49 µA, so one reading cannot tell the two apart, but both want code 4 here. The bandwidth ratio at these corners is 1.023 to 1.051, held by the row bandwidth_ratio_crossings.

## 4 Crossings

Each block's shortest bench was run once outside CI at every locked corner and every crossing, with `signoff sim` of a copy of signoff/bunta_schematic.toml at commit 36a18eb. The block benches feed each block from ideal stand-ins for its neighbours (a 2.5 mA tail and a 0.45 V VOCM for the core, 20 µA into nsum for the tail DAC), so they show the block alone. The figures are listed below. Icgm, Ivgs and VOCM are at 27 C, and the core's margin is the smallest VDS − VDSAT of M1, the follower sinks, M2 and M7.

| Corner | Icgm (µA) | Ivgs (µA) | VOCM (V) | Tail over replica, codes 0 to 7 | Core bandwidth (MHz) | Core Zt (dBΩ) | Smallest core margin (V) | CMFB gain (mS) |
|---|---|---|---|---|---|---|---|---|
| tt | 20.24 | 20.82 | 0.4488 | 31.90 to 32.09 | 152.1 | 77.71 | 0.376 | -587.6 |
| ss_cold | 16.28 | 20.54 | 0.4492 | 31.95 to 32.12 | 157.3 | 80.53 | 0.279 | -699.1 |
| ss_hot | 16.28 | 20.54 | 0.4492 | 31.91 to 32.13 | 125.8 | 78.08 | 0.324 | -367.7 |
| ff_cold | 26.89 | 21.34 | 0.4484 | 31.88 to 32.05 | 178.4 | 77.36 | 0.358 | -859.0 |
| ff_hot | 26.89 | 21.34 | 0.4484 | 31.86 to 32.07 | 142.8 | 74.75 | 0.482 | -367.7 |
| ss_lowpoly_1v62_cold | 28.27 | 28.36 | 0.4488 | 31.95 to 32.12 | 178.2 | 77.30 | 0.161 | -699.1 |
| ss_lowpoly_1v62_hot | 28.27 | 28.36 | 0.4488 | 31.91 to 32.13 | 142.1 | 74.76 | 0.287 | -367.7 |
| ss_lowpoly_1v98_cold | 29.23 | 29.16 | 0.4487 | 31.92 to 32.09 | 179.5 | 78.09 | 0.221 | -858.0 |
| ss_lowpoly_1v98_hot | 29.23 | 29.16 | 0.4487 | 31.89 to 32.11 | 143.7 | 75.37 | 0.354 | -385.1 |
| ss_1v98_cold | 16.82 | 21.16 | 0.4492 | 31.92 to 32.09 | 158.2 | 81.37 | 0.340 | -858.0 |
| ss_1v98_hot | 16.82 | 21.16 | 0.4492 | 31.89 to 32.11 | 127.2 | 78.80 | 0.495 | -385.1 |
| ff_highpoly_1v62_cold | 15.21 | 14.82 | 0.4489 | 31.90 to 32.08 | 155.7 | 79.67 | 0.415 | -751.9 |
| ff_highpoly_1v62_hot | 15.21 | 14.82 | 0.4489 | 31.88 to 32.09 | 124.8 | 76.88 | 0.158 | -353.9 |
| ff_highpoly_1v98_cold | 15.68 | 15.32 | 0.4489 | 31.88 to 32.05 | 156.6 | 80.64 | 0.479 | -859.0 |
| ff_highpoly_1v98_hot | 15.68 | 15.32 | 0.4489 | 31.86 to 32.07 | 126.1 | 78.15 | 0.467 | -367.7 |
| ff_1v62_cold | 26.07 | 20.70 | 0.4484 | 31.90 to 32.08 | 177.1 | 76.47 | 0.295 | -751.9 |
| ff_1v62_hot | 26.07 | 20.70 | 0.4484 | 31.88 to 32.09 | 141.2 | 73.89 | 0.243 | -353.9 |

No block stopped working or missed at a crossing. The smallest margins, 0.158 V of M2 at ff, high poly, 1.62 V and 125 C, and 0.161 V of M7 at ss, low poly, 1.62 V and −40 C, are the two ends of the stage-2 stack of section 2.25. In the whole circuit, with the trimmed tail, they are 0.097 and 0.090 V. The CMFB gain is the change of stage-2 tail current with output common mode, negative as the loop needs. The CMFB amplifier was changed after this run (section 2.27), and its block bench gave −173 mS at tt afterwards.

The whole circuit is judged at the twelve crossings by `signoff run signoff/bunta_schematic.toml`, which runs every locked row that has no corner list, every project row, and bandwidth_ratio_crossings there. In the CI run at commit 5469a51 every one of those rows held at every crossing. The figures are in the README.

## 5 Mismatch

The fixed-seed runs of 30 samples at tt cover cmrr, the output level and the trimmed tail current. The signoff runs of commit 4312327 gave the figures below. The tail current is taken by the tail_trim bench, which only the schematic configuration runs.

| Figure | Schematic | Extracted core | Limit |
|---|---|---|---|
| CMRR at 10 MHz, worst (dB) | 41.67 | 43.63 | ≥ 30 |
| CMRR with the dummy photodiode 1 % above, worst (dB) | 36.04 | 35.64 | ≥ 30 |
| CMRR with the dummy photodiode 1 % below, worst (dB) | 34.75 | 36.08 | ≥ 30 |
| Output common mode error (%) | −4.14 to +2.47 | −5.37 to +2.22 | ±10 |
| Tail current error after trim (%) | −8.40 to +6.98 | | ±18.8 |
| Differential output offset, no light (mV) | −10.9 to +16.3 | −13.1 to +11.9 | none |

With the dummy photodiode 1 % off, the rejection falls to about 35 dB, close to the C/ΔC of 40 dB combined with the amplifier's own. The worst differential output offset is 16.3 mV, about the output swing of a 1.9 µA photocurrent, so the limiting amplifier's offset loop must cancel at least that much. The row headroom_m2_signal applies the 19.4 mV of the earlier run, which is larger. The spreads of the two configurations differ by more than the wiring alone would suggest. The extracted core's devices come in another order, which may give them other draws, but this was not checked.

The replica's own mismatch adds to the trim error. In the same run the tail is −4.74 to +3.26 % off 32 times the reading on the schematic, against 0.1 % on the nominal die, because the trimmed replica is only 4 to 11 fingers of 2.5/0.5 µm. The row replica_tracking is held on the nominal dies only.

## 6 Current paths of the core

Every current path of the drawn core is sized to a third of the average limit of the kit's technology LEF, which Black's law at 125 C scales to 0.28 to 0.37 of its 90 C figures. The limits are 0.12 mA a cut for mcon, 0.097 mA for via1, 0.16 mA for via2 and via3, 0.93 mA/µm for metal1 and metal2 and 2.27 mA/µm for metal3 and metal4. The currents are the worst at 125 C after trim, from operating points of the schematic at ff_hot and ss_hot, scaled to the top of the tail allowance (by 1.121 at ff_hot, from +6.0 % to +18.8 %). They are listed below.

| Path | Worst current, scaled (mA) |
|---|---|
| tail1 | 4.17 |
| Drain branch, each side | 2.09 |
| s2, M7 | 0.99 |
| Stage-2 drain and output load, each side | 0.50 |
| vdd of the core | 5.16 |
| vss of the core, output-load returns | 0.99 |

`layout/core.tcl` checks every path's cuts and widths against these currents as it draws, stops on a shortfall, and writes the check to build/gds/current_paths.txt. The main paths are given below, cuts and widths as drawn against those needed.

| Path | Cuts, drawn / needed | Widths, drawn / needed (µm) |
|---|---|---|
| tail1 | mcon 1680 / 35, via1 120 / 44, plate to riser via2 35 / 27, riser to pin via3 35 / 27 | plate metal2 4.41 / 2.23 each side, riser metal3 3.0 / 1.84, pin metal4 3.0 / 1.84 |
| Drain branch | drain stripes mcon 420 / 18 and via1 30 / 22, each row bus to the riser via2 8 / 7, each drain-load head mcon 96 / 18, via1 80 / 22 and via2 52 / 14 | stripe metal1 0.23 / 0.07, row bus metal2 1.27 / 1.12, riser metal3 2.0 / 0.92 |
| vdd | each M7 half to the ring via2 20 / 4 | ring metal3 4.5 / 2.28, bar metal3 3.0 / 2.28 |
| s2 and M7 | M7 drain stripes of a half mcon 162 / 5 and via1 12 / 6, M2 sources via1 28 / 11, riser via2 8 / 4 at each end | M7 buses metal2 1.8 / 0.53, s2 track metal2 1.8 / 1.06 |
| Output, each side | unit drains mcon 150 / 3 and via1 6 / 3, load heads mcon 48 / 5, via1 10 / 6 and via2 8 / 4, track to load via2 6 / 4 | track metal2 1.8 / 0.54, load link metal3 0.8 / 0.22, vss return metal1 1.0 / 0.54 |
| vss | | ring metal1 4.5 / 1.06 |

The densest metal is the input pair's row bus at the drain riser, 0.82 mA/µm against 0.93 (88 % of the derated limit and 29 % of the LEF's own), taken as if the whole row half reached the riser from one side. The densest cuts are the row bus to riser via2, 0.13 mA a cut against 0.16 (82 %). The core's rings carry its own current only. The macro's 7 mA supply is left to the top level. The mcon counts of the device heads and stripes are those that the kit's generators draw at the present sizes, and the script does not recount them when a size changes.

## 7 Resistance of the core's wires

CI extracts capacitance only. The drawn core of commit c027599 was extracted once with resistance outside CI and run through the ac and noise benches at ss_hot without mismatch samples. The command was `signoff sim signoff/bunta_rc.toml BENCH --corner ss_hot --samples 0` on a scratch copy of signoff/bunta.toml, named bunta_rc.toml, whose core cell has `parasitics = "rc"`. The same commands on signoff/bunta.toml give the figures from capacitance alone. Both are listed below.

| Figure | Capacitance only | With resistance | Change |
|---|---|---|---|
| Bandwidth (MHz) | 117.65 | 115.62 | −1.7 % |
| Transimpedance (dBΩ) | 79.24 | 79.20 | −0.04 dB |
| Input noise, 10 kHz to 100 MHz (nA rms) | 43.14 | 43.60 | +1.08 % |
| Trimmed reading (µA) | 82.76 | 82.63 | −0.15 % |

The wires' resistance raises the noise by more than 1 %. The rise was not taken apart by device. If the filtered noise of the sensitivity rises alike, the sensitivity loses about 0.05 dB, against the 0.25 dB by which the extracted core meets its stretch limit at ff_hot. The model bench was not run with resistance. The earlier records were −1.7 % and −0.05 dB at commit 4312327 and −1.8 % and −0.04 dB with the first feedback segments at 6da684d, both without noise.
