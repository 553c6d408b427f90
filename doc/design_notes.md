<!--
  ----------------------------------------------------------------------
  design_notes.md  design failures met on the first cut, with fixes
  ----------------------------------------------------------------------
-->

# BUNTA design notes

These notes keep each failure met while the first cut was designed, with its cause and its fix, and the places where the circuit departs from the plan of the BUNTA architecture. Figures come from `signoff sim signoff/bunta.toml BENCH --corner CORNER` runs of the schematic unless a note names another run.

## 1 Circuit departures from the plan

### 1.1 Feedback ends brought out of bunta_core

bunta_core has two ports more than the plan's table, fbp and fbn, which are the gate-side ends of RFa and RFb. spice/bunta.spice joins them to inp and inn. The loop bench instantiates the leaf cells itself and opens both feedback paths at these ends, so the Tian probes sit at matched points without a copy of the core netlist.

### 1.2 VOCM made in the bias generator

The plan allowed bunta_cmfb only vdd or nbias for its reference. A vdd/4 divider was drawn first and gave 0.405 V at 1.62 V and 0.495 V at 1.98 V, the whole ±10 % window before any amplifier offset. VOCM now comes from bunta_bias, which has both cell currents, as a res_high_po of 44 kΩ carrying a quarter of Icgm and a quarter of Ivgs. Ivgs times the resistor is a resistor ratio times a falling VSG, and Icgm times the resistor rises, so the sum stays near 0.45 V and does not follow the supply. bunta_bias and bunta_cmfb therefore each have a vocm port. The startup bench prints the level, and the project's row ocm holds it to 0.45 V ± 10 % at every corner (−2.8 % to +3.0 % in the `signoff run` at commit 63f09f9).

### 1.3 pMOS VSG/R cell

The plan's VGS/R cell forces an nfet_01v8 VGS across a resistor. In the kit's models the nMOS VGS at 20 µA falls only about −0.12 %/K (nfet_01v8_lvt, 64/1 µm, −0.6 mV/K at 0.48 V), so Ivgs fell −0.18 %/K instead of −0.3 %/K. The cell now holds the VSG of a wide pfet_01v8_lvt (XMPA, 64/1 µm, weak inversion), which falls about −0.33 %/K, so Ivgs falls about −0.38 %/K from 27 to 125 C.

### 1.4 Input pair length

M1 is 300/0.25 µm rather than 180/0.15 µm. At the fast corner the short pair's output conductance (2.2 mS against 1/RD of 4.8 mS) made the bandwidth follow the tail current only as I1^0.3 (a hand run of the ac deck at ff_cold and 50 C), so no slope code could flatten it (section 2.6).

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

## 3 Slope table

`make slope-table` was run once outside CI at commit 63f09f9. It runs the tempco bench at tt, ss_cold and ff_cold, and the 50 C bandwidth slopes at the end codes and the picks were as follows.

| Die | R0 (µA) | Slope at code 0 (%/K) | Slope at code 7 (%/K) | Pick |
|---|---|---|---|---|
| tt | 75.17 | −0.326 | +0.127 | 4 |
| ss_cold | 61.22 | −0.268 | +0.195 | 4 |
| ff_cold | 97.68 | −0.384 | +0.086 | 4 |

The slopes change sign between codes 4 and 5 on every die, and code 4 is nearest zero on each, so the committed table holds code 4 for all three readings.
