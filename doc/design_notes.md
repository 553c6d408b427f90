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

The followers are nfet_01v8_lvt, which lifts g2 and the stage-2 source s2 by about 0.12 V, and each feedback segment is 12.7 µm long (1.6 kΩ instead of 1.5 kΩ). Both answer the transimpedance and M2 misses at fast, 1.62 V and 125 C (section 2.25).

### 1.6 Tail DAC of four fixed units

The magnitude DAC has 4 fixed units and binary units of 1, 2 and 4, so the tail runs from 4 to 11 units. Each unit is 32 separate fingers of 2.5/0.5 µm, drawn as copies of the replica's own finger, so that the replica's 1/32 share holds for the kit's threshold shift as well (section 2.17). The replica drain is held near tail1 by a cascode whose gate sits one VGS above tail1.

### 1.7 Estimated wire loads and the configurations

bunta.spice adds the core's estimated wire loads on its ten ports, scaled by the parameter core_wires that each configuration sets. The estimates are the drawn core's extracted port capacitances, rounded. signoff/bunta_schematic.toml sets core_wires to 1 and simulates every cell from its schematic, at the locked corners and the twelve crossings. signoff/bunta.toml sets it to 0 and simulates the extracted core with the other four cells from their schematics. signoff/bunta_core.toml signs off the drawn core alone.

### 1.8 Model blocks probed in the trimmed circuit

The model's stage transfers are taken inside the whole trimmed circuit, from the photocurrent to g2 and from g2 to the output as the ratio of the two node voltages, so each stage sees its real load, bias and common-mode loop. Stage 2 is driven from g2 alone, so the ratio is its own transfer. The assembled model is compared with the circuit's response from the photocurrent to the output, which no fit uses. The fits are Levy's linear least squares with Sanathanan-Koerner weights, which return a known two-pole or one-pole response exactly.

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

σ(R0) was 5.6 % over 30 samples at tt, because the constant-gm and VSG/R devices and their copies were small. Their mirrors are now 48/6 µm and the VSG/R devices have twice the width and length, which brings σ of Iref from 5.2 % to 2.2 %. Lengthening XMN1 and XMN2 to 4 µm instead steepened Icgm at ff and moved the best slope code to 3 at ff_cold, so that pair is widened at 2 µm with XRCGM cut by √2.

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

`$dist_normal` costs about 2.5 µs a call in Icarus 13, and the model draws three a step, so 10⁵ bits at a 10 ps step would take about 17 minutes a record. The eye runs at 41.667 ps, 160 steps a bit, where the exact section step holds the transfer, and the sampled noise density stays within 1.1 % up to 1 GHz. The four records of `make eye` run side by side and take about 5 minutes.

### 2.34 Flicker noise in the model

The model's input current noise is white, and the transistors' noise rises below about 10 MHz with the flicker noise of the pair, to about 25 pA/√Hz at 10 kHz. The fit of the white part and the f² part is therefore taken from 10 MHz to 1 GHz. Below 10 MHz the model reads low, so its noise to 100 MHz is about 1 nA under the transistors' (43.3 against 44.3 nA at tt). After the reference receiver the filtered σ of model and transistors still agree within 1 % at every corner of both configurations in the CI run of f37fc2e.

### 2.35 Noise of stage 2 taken apart from stage 1

Stage 2's own noise is what the output carries beyond the g2 noise passed through the stage-2 gain, So² − |H2|²·Sg2², so it needs no bench with g2 held by an ideal source. Referred back to g2 it is flat at 2.8 nV/√Hz at tt from 10 MHz to 3 GHz, and the median over 10 MHz to 1 GHz is taken. Above about 3 GHz the stage-2 transfer flattens at 0.37 V/V through the gate-drain capacitance of M2, which the one-pole form leaves out. This part lies far above the reference receiver.

### 2.36 Curve benches in ngspice

In a control block, `compose v values -40 -25 -10` reads its list as one expression and made a single value of −75, and `wrdata` refused columns of different lengths and wrote no file. The temperatures of the curve bench are built as `15*vector(12) - 40`. `meas` fails on the spectrum of `.noise`, so the noise curve bench reads the spectrum with an index loop over `frequency` after `setplot previous`. gnuplot only warns about a missing data file, and `set output` empties the PNG before a later error, so each plot script counts the rows of every file with `stats` and stops before it opens the PNG.

### 2.37 Sensitivity stretch row at ff_hot

The model bench on the extracted core gives −26.73 dBm at ff_hot against the stretch limit of −27 dBm, and −27.39 to −28.54 dBm at the other four locked corners (CI run of f37fc2e). On the schematic it also misses at ss_lowpoly_1v62_hot (−26.64 dBm), ff_1v62_hot (−26.66 dBm) and ss_lowpoly_1v98_hot (−26.70 dBm). Meeting it at ff_hot needs σ 6 % lower, from 54.2 to 51.0 nA, so 11.5 % less noise power after the reference receiver. At ff_hot the white input noise of stage 1 is 4.71 pA/√Hz and stage 2 adds 1.84 pA/√Hz referred to the input (EO2 over A2·ZT1·AF in the fitted model). The two 3.2 kΩ feedback resistors alone give about 3.7 pA/√Hz at 125 C and nominal resistance, a little over half of the power. A longer RF lowers its noise only as 1/RF and takes the bandwidth down at once, where the worst corner has 27 MHz to spare, and more stage-1 current would buy gain only against the rest. No change was made, and the stretch row stays printed as unmet at ff_hot with −26.73 dBm.

### 2.38 Clipping sweep past its peak

The model bench first required both ends of the ±400 µA clipping sweep to be flat within 5 % of the midband slope. At ss, low poly, 1.62 V and −40 C the output peaks at +0.75 and −0.79 V and then droops back by 0.36 mV per µA as stage 1 saturates as well, 5.2 % of the midband slope, and the bench stopped. The check now refuses only an end that is still rising, and the smaller of the two peaks is the swing.

### 2.39 Two measures of the same bandwidth

The model bench first took the transistors' bandwidth in Tcl at half power (3.01 dB) from its AC table, while the blocks deck already measured it 3 dB down as the ac bench does, and printed that figure unused. Its transistors' bandwidth read about 0.2 % above the bandwidth row. The bench now takes the deck's measure, and the model's bandwidth is taken 3 dB down from its impulse response, so both sides of model_bandwidth use the ac bench's definition. The σ integral also accepted a noise table that stopped short of 10 kHz to 10 GHz, and would have read low. It now refuses one. The datasheet's AC curve was drawn by a copy of the ac bench, and the ac bench now writes it itself.

## 3 Slope table

`make slope-table` was run once outside CI at commit 36a18eb, and its table is committed in fb84a0f. It runs the tempco bench at tt, ss_cold and ff_cold, and picks for each die the code whose 50 C bandwidth slope lies nearest zero. The table holds code 4 for all three readings (R0 = 72.69, 88.43 and 114.57 µA).

The slopes of every code at the three table dies and at one corner of each crossing die and supply are listed below, in %/K of the 50 C bandwidth. They come from the tempco bench of the CI run of `signoff run signoff/bunta_schematic.toml` at commit 5469a51, where each die runs with its own trimmed magnitude code.

| Corner | R0 (µA) | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|---|
| tt | 88.43 | −0.305 | −0.220 | −0.144 | −0.074 | −0.011 | +0.047 | +0.099 | +0.148 |
| ss_cold | 72.69 | −0.250 | −0.199 | −0.144 | −0.085 | −0.021 | +0.049 | +0.124 | +0.206 |
| ff_cold | 114.57 | −0.359 | −0.228 | −0.130 | −0.056 | +0.001 | +0.045 | +0.078 | +0.105 |
| ss_lowpoly_1v62_cold | 123.27 | −0.281 | −0.198 | −0.122 | −0.052 | +0.013 | +0.072 | +0.127 | +0.178 |
| ss_lowpoly_1v98_cold | 123.27 | −0.278 | −0.195 | −0.120 | −0.053 | +0.008 | +0.063 | +0.113 | +0.159 |
| ss_1v98_cold | 72.69 | −0.245 | −0.196 | −0.143 | −0.088 | −0.029 | +0.033 | +0.097 | +0.166 |
| ff_highpoly_1v62_cold | 68.28 | −0.360 | −0.253 | −0.162 | −0.084 | −0.017 | +0.042 | +0.092 | +0.136 |
| ff_highpoly_1v98_cold | 68.28 | −0.348 | −0.247 | −0.161 | −0.089 | −0.027 | +0.025 | +0.070 | +0.108 |
| ff_1v62_cold | 114.57 | −0.365 | −0.231 | −0.130 | −0.052 | +0.008 | +0.055 | +0.091 | +0.120 |

Code 4 is nearest zero on every die except the fast, high-poly die at 1.98 V, where code 5 is nearer by 0.002 %/K. The fast, high-poly die reads 68.28 µA, close to the slow die's 72.69 µA, so one reading cannot tell the two apart, but both want code 4 here. The bandwidth ratio at these corners is 1.020 to 1.050, held by the row bandwidth_ratio_crossings.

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

The fixed-seed runs of 30 samples at tt cover cmrr, ocm and the trimmed tail current in both configurations. The CI run at commit 5469a51 gave the figures below.

| Figure | Schematic | Extracted core | Limit |
|---|---|---|---|
| CMRR at 10 MHz, worst (dB) | 40.88 | 39.14 | ≥ 30 |
| Output common mode error (%) | −3.10 to +3.90 | −5.74 to +5.46 | ±10 |
| Tail current error after trim (%) | −7.38 to +7.55 | −9.61 to +9.04 | ±18.8 |
| Differential output offset, no light (mV) | −11.2 to +17.3 | −19.4 to +14.1 | none |

The worst differential output offset is 19.4 mV, on the extracted core, about the output swing of a 2.5 µA photocurrent, so the limiting amplifier's offset loop must cancel at least that much. The spreads of the two configurations differ by more than the wiring alone would suggest. The extracted core's devices come in another order, which may give them other draws, but this was not checked.

The replica's own mismatch adds to the trim error. In the same run the tail is −3.7 to +2.6 % off 32 times the reading on the schematic (σ 1.4 %) and −3.8 to +3.2 % on the extracted core, against 0.1 % on the nominal die, because the trimmed replica is only 4 to 11 fingers of 2.5/0.5 µm. The row replica_tracking is held on the nominal dies only.
