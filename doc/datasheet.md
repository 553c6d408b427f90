<!--
  ----------------------------------------------------------------------
  datasheet.md  BUNTA transimpedance amplifier datasheet
  ----------------------------------------------------------------------
-->

# BUNTA datasheet

## 1 Description

BUNTA is a fully differential 150 Mb/s shunt-feedback transimpedance amplifier, delivered as a hard macro on SKY130 (sky130A) for a 1.8 V supply. It reads the large integrated 850 nm photodiode of an automotive optical-link receiver and drives the on-chip limiting amplifier that follows it. The signal photodiode sits on `inp` and a dummy photodiode, shielded from light, on `inn`, so substrate crosstalk through the two 1 pF junctions arrives as common mode.

The input stage is an nfet_01v8 differential pair (M1a, M1b, 300/0.25 µm each) with 250 Ω res_high_po drain loads. A 3.2 kΩ res_high_po feedback resistor, two 1.6 kΩ segments 2.85 µm wide, runs from each drain to its own gate, so the pair sets its own input common mode. Low-Vt nMOS source followers shift the drains down into a pfet_01v8_lvt second stage with 1.15 kΩ loads to vss. A common-mode feedback (CMFB) loop sets the second-stage tail M7 so that the output common mode equals VOCM, 0.45 V, which a current-mode bandgap makes from the kit's vertical pnp and like res_high_po units. Light on `inp` raises `outp`.

The input-pair tail current has a trimmed temperature slope. A bias generator makes a constant-gm current that rises about +0.4 %/K and a VSG/R current that falls about −0.38 %/K, both about 20 µA at 27 C. A 3-bit slope code s mixes them as Iref = Ivgs + (s/4)·(Icgm − Ivgs), and a 3-bit magnitude code sets the tail current from Iref through a DAC of 4 fixed units and binary units of 1, 2 and 4. The production trim sets the magnitude code for the target current and then the slope code for zero bandwidth slope against temperature at 50 C. A cascoded replica of the DAC at 1/32 of its width brings the tail current out on `ibtest` for the tester.

The signal path and the bias are shown below.

```
 signal PD ── inp ─┐   ┌──────────────────────┐ d1p ┌───────────┐ g2p ┌──────────────────────┐ outn
                   ├──►│ stage 1              ├────►│ followers ├────►│ stage 2              ├─────►
 dummy PD ─── inn ─┘   │ M1a, M1b             │ d1n │ MFa, MFb  │ g2n │ M2a, M2b (pMOS)      │ outp
                       │ RD 250 Ω to vdd      ├────►│ low Vt    ├────►│ RL 1.15 kΩ to vss    ├─────►
                       │ RF 3.2 kΩ, d1 to in  │     └───────────┘     │ tail M7              │
                       └──────────┬───────────┘                       └──────────▲───────────┘
                                  │ tail1                                        │ ptail
                       ┌──────────┴───────────┐                       ┌──────────┴───────────┐
 mag2..0 ─────────────►│ tail DAC, 4 to 11    ├──► ibtest             │ CMFB amplifier       │◄── outp, outn
                       │ units, 1/32 replica  │    (tester, 0.9 V)    │ MIM compensated      │
                       └──────────▲───────────┘                       └──────────▲───────────┘
                                  │ nsum                                         │ vocm, nbias
                       ┌──────────┴──────────────────────────────────────────────┴───────────┐
 slope2..0 ───────────►│ bias generator                                                      │
                       │ constant-gm cell (rising) + VSG/R cell (falling), signed slope mix, │
                       │ start-up devices, bandgap VOCM at 0.45 V                            │
                       └─────────────────────────────────────────────────────────────────────┘
```

The macro holds five leaf cells, each one hand-written SPICE subcircuit in `spice/`, joined by `spice/bunta.spice`. They are listed below.

| Cell | Contents |
|---|---|
| bunta_core | M1a/b, RDa/b, RFa/b (two segments each), M2a/b, RLa/b, stage-2 tail M7 |
| bunta_follower | two low-Vt nMOS followers and their 360 µA sinks |
| bunta_cmfb | 47 kΩ output sense pair, low-Vt pMOS error amplifier, 2.9 pF MIM compensation, drive of M7 |
| bunta_bias | constant-gm and VSG/R cells with their start-ups, signed slope mix, VOCM bandgap with its start-up |
| bunta_tail | magnitude DAC for tail1 and its cascoded 1/32 replica on ibtest |

BUNTA has no clocked logic and no pads. The codes are static pins held by the receiver's fuse register, and every steering switch is a transistor inside bunta_bias and bunta_tail.

## 2 Pins

The pins of `bunta` are given in the next table.

| Pin | Direction | Description | Level |
|---|---|---|---|
| inp | input | signal photodiode cathode, photocurrent flows out of the pin | DC set by stage 1 through RF, 1 pF photodiode |
| inn | input | dummy photodiode cathode | as inp, no photocurrent |
| outp, outn | output | differential output into the limiting amplifier | common mode 0.45 V ± 10 %, 100 fF load a side |
| mag2..0 | static input | magnitude code, binary, reset value 3 | CMOS, vss or vdd |
| slope2..0 | static input | slope code, binary, reset value 4 | CMOS, vss or vdd |
| ibtest | output | replica of the input-pair tail current, 1/32 | sunk from a tester held at 0.9 V, 78.125 µA at the trim target |
| vdd | supply | supply | 1.62 to 1.98 V |
| vss | supply | ground and substrate | 0 V |

## 3 Electrical characteristics

### 3.1 Operating conditions

The figures in this section are taken within the conditions below.

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply voltage | 1.62 | 1.80 | 1.98 | V |
| Temperature | −40 | 27 | 125 | C |
| Photodiode capacitance, each input | | 1 | | pF |
| Load on each output, kit MIM capacitance | | 100 | | fF |
| Code pin source resistance | | 1 | | kΩ |
| Tester voltage on ibtest, at trim | | 0.9 | | V |

The rows are judged at five locked corners, listed below. Every figure is taken after the production trim of section 4, which each bench repeats at 27 C and 1.80 V before it restores the corner.

| Corner | MOS | Poly resistance and MIM capacitance | Supply (V) | Temperature (C) |
|---|---|---|---|---|
| tt | tt | typical | 1.80 | 27 |
| ss_cold | ss | high | 1.62 | −40 |
| ss_hot | ss | high | 1.62 | 125 |
| ff_cold | ff | low | 1.98 | −40 |
| ff_hot | ff | low | 1.98 | 125 |

Twelve crossings add the other poly corner and the other supply end to each MOS corner, at both temperatures (section 3.7). Each figure below is given as schematic / extracted core. The schematic figure comes from the configuration bunta_schematic, which simulates every cell from its schematic with estimated wire loads. The extracted figure comes from the configuration bunta, which simulates the drawn core from its capacitance-only extraction and the other four cells from their schematics, with estimated routes between the cells. The column Set by tells whether the limit is the BUNTA specification's (binding rows, stretch rows, or the locked rows that show function, stability and start-up) or a row of the project's own.

### 3.2 Transfer, noise and supply

The figures below come from the CI run of f37fc2e, signoff run of signoff/bunta_schematic.toml and signoff run of signoff/bunta.toml.

| Figure | Row | Limit | Set by | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|---|---|
| Bandwidth, −3 dB (MHz) | `bandwidth` | ≥ 100 | specification | 141.3 / 142.3 | 132.6 / 133.6 | 130.6 / 131.6 | 156.4 / 157.4 | 159.6 / 160.7 |
| Midband transimpedance at 1 MHz (dBΩ) | `transimpedance` | ≥ 72 | specification | 77.68 / 77.68 | 80.48 / 80.48 | 77.99 / 78.00 | 77.20 / 77.20 | 74.92 / 74.92 |
| Bandwidth ratio, −40 to 125 C | `bandwidth_ratio` | ≤ 1.35 | specification | 1.021 / 1.021 | 1.031 / 1.031 | | 1.026 / 1.027 | |
| Bandwidth ratio at typical | `bandwidth_ratio_typical` | ≤ 1.15 | specification, stretch | 1.021 / 1.021 | | | | |
| Input noise, 10 kHz to 100 MHz (nA rms) | `noise` | ≤ 80 | specification | 44.3 / 44.3 | 36.8 / 36.7 | 47.5 / 47.4 | 42.2 / 42.2 | 53.9 / 53.9 |
| Supply current (mA) | `supply_current` | ≤ 8 | specification | 4.25 / 4.25 | | | | |
| Bit errors, 2 and 8 µA PRBS7 at 150 Mb/s | `function` | 0 | specification | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 |

The tempco bench sweeps −40 to 125 C itself, so the bandwidth ratio is judged at one corner of each process and supply. The supply current is bound at typical only and excludes the replica current, which the tester supplies. The noise is the output noise of `.noise` referred to the input by |Zt(f)| at every frequency. Its band starts at 10 kHz, below which the limiting amplifier's offset loop cuts.

A few further figures at tt help to place these rows. They come from the CI run of f37fc2e, signoff run of signoff/bunta_schematic.toml.

| Figure | Value |
|---|---|
| Shunt-feedback loop gain at low frequency, crossover | 13.7 dB, 113.1 MHz |
| Stage-1 common-mode loop gain, largest | −16.0 dB |
| CMFB loop gain at low frequency, crossover | 41.0 dB, 23.7 MHz |
| Output noise to 100 MHz | 0.314 mV rms |
| Differential eye at the bit centre, 2 µA and 8 µA PRBS7 | 14.6 mV, 58.4 mV |
| Delay of the output behind the photocurrent | 1.15 ns |
| Constant-gm and VSG/R currents at 27 C | 20.24 µA, 20.82 µA |

### 3.3 Stability and start-up

The figures below come from the CI run of f37fc2e, signoff run of signoff/bunta_schematic.toml and signoff run of signoff/bunta.toml.

| Figure | Row | Limit | Set by | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|---|---|
| Phase margin, shunt-feedback loop (deg) | `phase_margin_feedback` | ≥ 50 | specification | 98.9 / 98.3 | 98.0 / 97.4 | 96.7 / 96.1 | 100.6 / 100.1 | 98.5 / 97.9 |
| Phase margin, CMFB loop (deg) | `phase_margin_cmfb` | ≥ 50 | specification | 71.1 / 71.1 | 74.4 / 74.5 | 73.9 / 73.9 | 68.0 / 68.0 | 68.9 / 68.8 |
| Start-up settling (µs) | `startup` | ≤ 10 | specification | 1.53 / 1.53 | 2.22 / 2.21 | 2.50 / 2.50 | 1.37 / 1.37 | 1.62 / 1.62 |
| Start-up device current (%) | `startup_device` | ≤ 1 | project | 1.5e−6 / 1.5e−6 | 2.5e−9 / 2.5e−9 | 1.9e−4 / 1.9e−4 | 8.4e−9 / 8.4e−9 | 4.0e−4 / 4.0e−4 |
| Phase margin, VSG/R cell (deg) | `pm_bias_vgs` | ≥ 50 | project | 83.0 / 83.0 | 83.9 / 83.9 | 85.6 / 85.6 | 80.6 / 80.6 | 90.6 / 90.6 |
| Phase margin, VOCM bandgap (deg) | `pm_bias_ref` | ≥ 50 | project | 67.8 / 67.8 | 65.2 / 65.2 | 72.0 / 72.0 | 64.4 / 64.4 | 71.0 / 71.0 |
| Constant-gm loop gain, largest | `cgm_loop_gain` | ≤ 0.9 | project | 0.643 / 0.643 | 0.600 / 0.600 | 0.655 / 0.655 | 0.628 / 0.628 | 0.702 / 0.702 |

Start-up is shown by ramping vdd and the code pins from 0 V over 1 µs and over 1 ms. The settling time counts from the end of the ramp until the tail current, both bias cell currents, the bandgap current and the output common mode stay within 2 % of an operating point that nodesets hold in the running state, so a cell that stays off cannot pass. The start-up device current is the largest of the three start-up devices after settling, against its own cell's current. The bias loop margins come from return ratios inside bunta_bias by Blackman's impedance formula. The constant-gm cell is a positive loop, which runs only while its gain stays below one.

### 3.4 Output level and trim

The figures below come from the CI run of f37fc2e, signoff run of signoff/bunta_schematic.toml and signoff run of signoff/bunta.toml.

| Figure | Row | Limit | Set by | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|---|---|
| Output common mode against 0.45 V (%) | `ocm` | ±10 | project | −0.32 / −0.32 | −1.32 / −1.33 | +0.11 / +0.10 | −1.11 / −1.11 | +1.44 / +1.45 |
| Tail current against 2.5 mA after trim (%) | `tail_current` | ±18.8 | project | −2.41 / −2.41 | +6.36 / +6.34 | +6.36 / +6.34 | +5.99 / +6.01 | +5.99 / +6.01 |
| Tail current against 32 readings (%) | `replica_tracking` | ±1 | project | −0.08 / −0.08 | +0.12 / +0.12 | +0.12 / +0.12 | −0.21 / −0.21 | −0.21 / −0.21 |
| Worst tail against 32 readings over the codes (%) | `replica_tracking_codes` | ≤ 1 | project | 0.44 / 0.44 | 0.76 / 0.76 | 0.60 / 0.60 | 0.49 / 0.49 | 0.62 / 0.62 |
| Magnitude code after trim | | | | 2 / 2 | 4 / 4 | 4 / 4 | 1 / 1 | 1 / 1 |
| Slope code after trim | | | | 4 / 4 | 4 / 4 | 4 / 4 | 4 / 4 | 4 / 4 |

The tail current limit is half the widest magnitude step (12.5 %, at code 0) plus one slope step (6.3 %), because the slope code is set after the magnitude pick and moves the tail on the poly-corner dies. The worst error over the codes comes from the tail block alone, with tail1 held from 0.45 to 0.75 V.

### 3.5 Saturation margins

The margin VDS − VDSAT of each device that the worst corners squeeze is held to 50 mV. The bench probes devices by name, which extraction renumbers, so it runs on the schematic only, and a capacitance-only extraction leaves the operating point unchanged. The figures below come from the CI run of f37fc2e, signoff run of signoff/bunta_schematic.toml.

| Device | Row | Limit (V) | Set by | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|---|---|
| Input-pair tail | `headroom_tail` | ≥ 0.05 | project | 0.510 | 0.392 | 0.179 | 0.752 | 0.514 |
| Follower sinks | `headroom_sink` | ≥ 0.05 | project | 0.636 | 0.522 | 0.299 | 0.889 | 0.624 |
| Stage-2 pair M2 | `headroom_m2` | ≥ 0.05 | project | 0.628 | 0.721 | 0.235 | 0.895 | 0.386 |
| Stage-2 tail M7 | `headroom_m7` | ≥ 0.05 | project | 0.371 | 0.198 | 0.512 | 0.329 | 0.637 |
| CMFB amplifier tail | `headroom_cmfb_tail` | ≥ 0.05 | project | 0.625 | 0.341 | 0.478 | 0.802 | 0.866 |
| CMFB amplifier pair, vctl side | `headroom_cmfb_pair` | ≥ 0.05 | project | 0.289 | 0.438 | 0.229 | 0.312 | 0.102 |

### 3.6 Mismatch

Thirty fixed-seed samples at tt draw from the kit's mismatch sections, and matched devices are separate instances. The figures below come from the CI run of f37fc2e, signoff run of signoff/bunta_schematic.toml and signoff run of signoff/bunta.toml, over the 30 samples.

| Figure | Row | Limit | Set by | Schematic | Extracted core |
|---|---|---|---|---|---|
| Common-mode to differential rejection at 10 MHz, worst (dB) | `cmrr` | ≥ 30 | specification | 40.88 | 39.14 |
| Output common mode against 0.45 V (%) | `ocm_mismatch` | ±10 | project | −3.10 to +3.90 | −5.74 to +5.46 |
| Tail current against 2.5 mA after trim (%) | `tail_current_mismatch` | ±18.8 | project | −7.38 to +7.55 | −9.61 to +9.04 |
| Tail current against 32 readings (%) | | | | −3.73 to +2.57 | −3.78 to +3.22 |
| Differential output offset, no light (mV) | | | | −11.2 to +17.3 | −19.4 to +14.1 |

The rejection is the differential transimpedance over the transimpedance from the substrate node through both photodiodes. Because the tail blocks common mode, it is set mainly by the match of RFa and RFb. The output offset of up to 19.4 mV is about the swing of a 2.5 µA photocurrent, which the limiting amplifier's offset loop must cancel. The replica's own mismatch adds up to 3.8 % to the trim error, since the trimmed replica is only 4 to 11 fingers of 2.5/0.5 µm, and the row `replica_tracking` is held on the nominal dies only.

### 3.7 Crossings

The poly corner moves apart from the MOS corner, and every row binds over the whole supply and temperature range, so the schematic configuration also runs every row at twelve crossings. A crossing's name gives the MOS corner, the poly corner where it differs from the locked one (ss runs with high poly and ff with low poly), the supply and the temperature. The figures below come from the CI run of f37fc2e, signoff run of signoff/bunta_schematic.toml. The smallest margin is over the six devices of section 3.5, the bandwidth ratio is taken at the cold corner of each die and supply, and the codes are magnitude / slope after trim.

| Crossing | Bandwidth (MHz) | Zt (dBΩ) | Noise (nA) | PM feedback (deg) | PM CMFB (deg) | Start-up (µs) | OCM (%) | Tail (%) | Smallest margin (V) | Bandwidth ratio | Codes |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_lowpoly_1v62_cold | 138.9 | 76.87 | 44.1 | 104.1 | 70.6 | 1.87 | −1.33 | −7.43 | 0.090 | 1.050 | 0 / 4 |
| ss_lowpoly_1v62_hot | 145.1 | 74.73 | 55.8 | 100.9 | 67.7 | 1.97 | +0.35 | −7.43 | 0.228 | | 0 / 4 |
| ss_lowpoly_1v98_cold | 147.2 | 77.76 | 43.0 | 102.6 | 68.2 | 1.44 | −1.18 | −7.43 | 0.170 | 1.037 | 0 / 4 |
| ss_lowpoly_1v98_hot | 152.0 | 75.50 | 54.7 | 99.9 | 66.4 | 1.68 | +0.58 | −7.43 | 0.237 | | 0 / 4 |
| ss_1v98_cold | 141.0 | 81.34 | 35.9 | 96.8 | 73.2 | 1.58 | −1.18 | +6.36 | 0.293 | 1.040 | 4 / 4 |
| ss_1v98_hot | 136.1 | 78.89 | 46.6 | 96.0 | 73.1 | 2.30 | +0.29 | +6.36 | 0.238 | | 4 / 4 |
| ff_highpoly_1v62_cold | 127.7 | 79.65 | 36.9 | 98.5 | 74.2 | 1.77 | −1.26 | −1.26 | 0.304 | 1.020 | 4 / 4 |
| ff_highpoly_1v62_hot | 127.2 | 76.30 | 47.8 | 97.2 | 75.6 | 2.40 | +0.54 | −1.26 | 0.094 | | 4 / 4 |
| ff_highpoly_1v98_cold | 135.8 | 80.62 | 36.0 | 97.3 | 73.1 | 1.51 | −1.11 | −1.26 | 0.313 | 1.034 | 4 / 4 |
| ff_highpoly_1v98_hot | 131.9 | 78.21 | 46.7 | 96.4 | 74.9 | 2.25 | +0.85 | −1.26 | 0.103 | | 4 / 4 |
| ff_1v62_cold | 147.6 | 76.24 | 43.3 | 102.0 | 69.4 | 1.60 | −1.25 | +5.99 | 0.245 | 1.041 | 1 / 4 |
| ff_1v62_hot | 153.3 | 73.23 | 55.1 | 99.4 | 69.9 | 1.83 | +1.08 | +5.99 | 0.093 | | 1 / 4 |

Every row held at every crossing. The bandwidth ratio there is held by the project's row `bandwidth_ratio_crossings` at the specification's 1.35. The lowest transimpedance, 73.23 dBΩ, and the lowest bandwidth, 127.2 MHz, both fall at fast devices and 1.62 V when hot. The three smallest margins are M7 with 0.090 V at ss_lowpoly_1v62_cold, the CMFB pair with 0.093 V at ff_1v62_hot and M2 with 0.097 V at ff_highpoly_1v62_hot. At the crossings the bias loop margins run from 64.2 to 93.6 degrees, the constant-gm loop gain peaks at 0.707, the replica tracks the tail within −0.21 to +0.12 %, and no record had a bit error.

## 4 Trim procedure

The production trim is one insertion at 27 C and 1.80 V, with `ibtest` held at 0.9 V by the tester. It runs in these steps:

1. With the codes at their reset values (magnitude 3, slope 4), the tester reads ibtest. This reading is R0.
2. Still at slope code 4, it reads ibtest at each of the eight magnitude codes and picks the code whose reading lies nearest 78.125 µA (2.5 mA / 32).
3. It takes the slope code from the slope table, at the row whose R0 lies nearest the die's own.

A reading outside 19.5 to 312.5 µA, a quarter to four times the target, means a bias that did not start or a shorted pin, and stops the trim. A die whose readings do not come within half a step of the target is refused by name and never trimmed with its error left. The DAC reaches the target for any R0 from 47.6 to 156 µA. `make trim DIE=tt|ss|ff|ss_lowpoly|ff_highpoly` runs the same procedure in Tcl with ngspice as the tester, and every bench repeats it in its own control block, so that a test can hold the two to the same codes.

The slope table is generated by `make slope-table` from the tempco bench at tt, ss_cold and ff_cold. For each die it picks the slope code whose bandwidth slope at 50 C lies nearest zero, and it fails when the slopes at codes 0 and 7 have the same sign or when its pick is an end code. The table in use was generated at commit 36a18eb and is given below.

| R0 (µA) | Die | Slope code |
|---|---|---|
| 72.69 | ss | 4 |
| 88.43 | tt | 4 |
| 114.57 | ff | 4 |

The bandwidth slope at 50 C of every code at the three table dies is given below in %/K, from the tempco bench of the CI run of f37fc2e, signoff run of signoff/bunta_schematic.toml.

| Die | R0 (µA) | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|---|
| ss | 72.69 | −0.250 | −0.199 | −0.144 | −0.085 | −0.021 | +0.049 | +0.124 | +0.206 |
| tt | 88.43 | −0.305 | −0.220 | −0.144 | −0.074 | −0.011 | +0.047 | +0.099 | +0.148 |
| ff | 114.57 | −0.359 | −0.228 | −0.130 | −0.056 | +0.001 | +0.045 | +0.078 | +0.105 |

The trim results on the five dies are given below, from the ac bench of the CI run of f37fc2e, signoff run of signoff/bunta_schematic.toml.

| Die | R0 (µA) | Magnitude code | Slope code | Reading after trim (µA) | Tail current after trim (mA) |
|---|---|---|---|---|---|
| tt | 88.43 | 2 | 4 | 76.31 | 2.440 |
| ss, high poly | 72.69 | 4 | 4 | 82.99 | 2.659 |
| ff, low poly | 114.57 | 1 | 4 | 82.98 | 2.650 |
| ss, low poly | 123.27 | 0 | 4 | 72.47 | 2.314 |
| ff, high poly | 68.28 | 4 | 4 | 77.13 | 2.468 |

The fast, high-poly die reads 68.28 µA, close to the slow die's 72.69 µA, so one reading cannot tell the two apart. Code 4 lies nearest zero on that die too, except at 1.98 V, where code 5 is nearer by 0.002 %/K, and its bandwidth ratio with code 4 is 1.020 to 1.034.

## 5 Typical curves

The AC, temperature and noise curves come from the `make plots` run on the circuit of commit 5469a51, which runs the benches through `signoff sim` with the core extracted, after the production trim. The AC curve is written by the ac bench itself, and the other two by the curve benches in `benches/plots/`. The AC curve was drawn by an earlier copy of the ac bench, and the ac bench of commit f37fc2e writes a file identical to it at tt. Their midband transimpedance and bandwidth at the five corners equal the extracted-core figures of section 3.2.

The differential transimpedance from 1 MHz to 3 GHz at the five locked corners is shown below. Every corner is flat to its −3 dB point, with no peaking.

![Transimpedance against frequency](plot_ac.png)

The bandwidth against temperature at tt, with the magnitude code as trimmed and every slope code from 0 to 7, is shown below. The curves meet near 30 C, where the constant-gm and VSG/R currents are nearly equal, and code 4 is the flattest.

![Bandwidth against temperature by slope code](plot_bw_temp.png)

The ratio of highest to lowest bandwidth from −40 to 125 C and the bandwidth at 20 C of each code are given below, from the `make plots` run on the circuit of commit 5469a51.

| Slope code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| Bandwidth ratio | 1.668 | 1.439 | 1.264 | 1.122 | 1.021 | 1.132 | 1.291 | 1.504 |
| Bandwidth at 20 C (MHz) | 146.2 | 145.2 | 144.2 | 143.2 | 142.2 | 141.1 | 140.1 | 139.0 |

The input-referred noise current density from 10 kHz to 10 GHz at the five corners is shown below. It falls with flicker noise to a floor of 3.4 pA/√Hz (ss_cold) to 5.1 pA/√Hz (ff_hot) between 16 and 28 MHz, and rises steeply above about 100 MHz, where the M1 noise acts through the input capacitance and stage 2 adds its own.

![Input-referred noise density](plot_noise.png)

The eye of the model at tt, at the sensitivity level of section 8, is drawn by `make eye` into `doc/eye.png` and shown below.

![Eye at the sensitivity level](eye.png)

## 6 Layout and area

The core (input pair, drain loads, feedback resistors and stage 2) is drawn by `layout/core.tcl` in Magic with the kit's device generators and plain wires, and the GDS is written into build/ at every build. The other four cells are not drawn yet. The figures of the drawn core below come from the CI run of f37fc2e, signoff run of signoff/bunta_core.toml. The area is reported and not bounded.

| Figure | Value |
|---|---|
| Size | 95.82 × 64.92 µm |
| Area | 6221 µm² |
| Extracted wiring capacitance | 632 fF, no resistance |
| DRC, KLayout and Magic | no violation |
| LVS, netgen | 13 devices and 14 ports match |
| Bandwidth on the extracted core | 131.6 to 160.7 MHz over the five corners |

The KLayout run covers the front-end, back-end and off-grid rules. Density and antenna rules are not run on the core.

The matched groups are placed common-centroid, as listed below.

| Group | Arrangement |
|---|---|
| Input pair M1a, M1b, 60 fingers of 5/0.25 µm each | two rows about the pair's axis, A B A B over B A B A, dummy units at both ends, shared tail1 source, substrate ring |
| Feedback segments, 2.85 × 12.7 µm | one row, A B, then the drain loads, then B A, all in one direction, a dummy at each end |
| Drain loads RDa, RDb and output loads RLa, RLb | A B pairs in the resistor row, a dummy at each end |
| Stage 2 | M2a, M2b A B B A in one n-well on s2, M7 in its own vdd n-well beside them |

The inp and inn wires and the d1p and d1n rails are mirror images about the pair's axis. The supply ring has vss on metal1 and vdd on metal3, and its metal2 track is left empty, because a wire there picks up about 1 fF per µm. The wiring capacitance of each port, summed over its capacitances to ground and to other nets, is given below, from the extracted netlist of the CI run of f37fc2e, signoff run of signoff/bunta_core.toml.

| Port | inp / inn | fbp / fbn | d1p / d1n | g2p / g2n | outp / outn | tail1 | ptail |
|---|---|---|---|---|---|---|---|
| Wiring (fF) | 54.1 / 54.2 | 1.3 / 1.3 | 104.1 / 104.5 | 23.7 / 24.2 | 53.1 / 53.1 | 164.7 | 27.7 |

The drawn core is shown below.

![Drawn core](layout_core.png)

## 7 Model

`model/bunta.sv` is a real-number SystemVerilog model of the whole macro for system simulation and long records. It has a two-pole stage-1 transimpedance, the flat follower gain, a one-pole stage 2 whose drive clips at the stage-2 swing, and three noise sources whose densities come from `.noise` of the transistors. It runs on its own fixed-step loop and samples its inputs at every step. The ports are listed below.

| Port | Direction | Type | Description |
|---|---|---|---|
| inp | input | real, A | photocurrent of the signal photodiode, positive with light |
| inn | input | real, A | photocurrent of the dummy photodiode |
| outp, outn | output | real, V | outputs, VOCM_V ± vout/2, light on inp raises outp |

Stage 1 is H1(s) = ZT1·ω1²/(s² + s·ω1/Q1 + ω1²) with ω1 = 2π·F1_HZ, and stage 2 is H2(s) = A2/(1 + s/ω2) with ω2 = 2π·F2_HZ, so the midband transimpedance is ZT1_OHM·AF·A2. The parameters are listed below.

| Parameter | Unit | Meaning |
|---|---|---|
| ZT1_OHM | Ω | stage-1 low-frequency differential transimpedance, (d1p − d1n) per ampere of inp − inn |
| F1_HZ | Hz | natural frequency of the two stage-1 poles |
| Q1 | | quality factor of the stage-1 poles, below 0.5 for two real poles |
| AF | V/V | follower gain from d1 to g2 |
| A2 | V/V | stage-2 differential gain |
| F2_HZ | Hz | stage-2 pole |
| VCLIP_V | V | stage-2 swing, at which A2 times g2 is clipped ahead of the output pole |
| VOCM_V | V | output common mode |
| IN_A | A/√Hz | white input current noise, one-sided |
| EN_V | V/√Hz | white input voltage noise, acting through CIN_F, so its share rises as f² |
| CIN_F | F | input capacitance for EN_V |
| EO2_V | V/√Hz | stage-2 noise at the differential output below the stage-2 pole |
| STEP_PS | ps | fixed time step, 10 by default |
| NOISE | | 1 adds the noise sources (default), 0 leaves them out |
| SEED | | seed of the noise draws, 1 by default |

The parameters of one corner are made by the model bench, which `make model` runs through `signoff sim` at a process, supply and temperature.

```
make model CORNER=ss VDD=1.62 TEMP=125
```

The bench trims the circuit as production does, simulates its blocks at that corner (the transfers from inp to d1, g2 and the output, `.noise` at g2 and at the output, and a large-signal sweep of stage 2), and fits them to the pole forms above. The stage-1 poles are fitted down to 10 dB below midband, the stage-2 pole up to 2 GHz, and the input noise as a white part plus an f² part between 10 MHz and 1 GHz with CIN_F at the photodiode's 1 pF. It writes the macro `BUNTA_PARAMS` into `bunta_params.svh` in its run folder, together with `model_figures.txt`, then runs the model and its testbench in Icarus and compares the model with the transistors' own AC and noise on the same netlist. `make model` copies both files into `build/model/CORNER/`. A testbench includes the file and instantiates the model with the macro, as below.

```
`include "bunta_params.svh"
bunta #(`BUNTA_PARAMS) dut (.inp(light), .inn(dark), .outp(outp), .outn(outn));
```

The testbench is compiled with Icarus Verilog, with `-I` naming the folder that holds `bunta_params.svh` and with `model/section.sv`, the package of the filter step, ahead of the model, as below.

```
iverilog -g2012 -I build/model/ss -o build/bunta_tb.vvp model/section.sv model/bunta_tb.sv model/bunta.sv
vvp -n build/bunta_tb.vvp
```

The model's bandwidth must agree with the transistors' within 10 % at every corner, by the specification's row `model_bandwidth`, which the extracted configuration holds against the extracted core and the schematic configuration against the schematic. A slip in a cell moves the model and the transistors together, so the model's own bandwidth, transimpedance and noise are also held at the specification's limits by project rows (`model_own_bandwidth` ≥ 100 MHz, `model_own_transimpedance` ≥ 72 dBΩ, `model_own_noise` ≤ 80 nA), and its filtered noise must agree with the transistors' within 10 % (`model_noise_agreement`). The model's figures at each corner are given below, from the CI run of f37fc2e, signoff run of signoff/bunta.toml.

| Corner | Model bandwidth (MHz) | Transistors (MHz) | Error (%) | Model Zt (dBΩ) | Model noise to 100 MHz (nA) | Filtered σ, model / transistors (nA) | Sensitivity (dBm) | Whole-band sensitivity (dBm) |
|---|---|---|---|---|---|---|---|---|
| tt | 142.9 | 142.3 | 0.47 | 77.77 | 43.3 | 43.7 / 43.7 | −27.67 | −24.01 |
| ss_cold | 134.5 | 133.6 | 0.68 | 80.54 | 35.9 | 35.8 / 35.8 | −28.54 | −25.19 |
| ss_hot | 132.2 | 131.6 | 0.46 | 78.11 | 46.6 | 46.5 / 46.3 | −27.39 | −24.07 |
| ff_cold | 158.1 | 157.4 | 0.48 | 77.26 | 41.1 | 41.8 / 42.2 | −27.86 | −23.86 |
| ff_hot | 161.0 | 160.7 | 0.19 | 75.04 | 53.0 | 54.2 / 54.2 | −26.73 | −22.72 |

The transistors' bandwidth in this table is the model bench's own whole-circuit AC on the same netlist, measured 3 dB down as the ac bench does, so it equals the bandwidth row of section 3.2, and the model's bandwidth is taken 3 dB down from its impulse response. The same figures from the schematic, at the five locked corners and the twelve crossings, are given below, from the CI run of f37fc2e, signoff run of signoff/bunta_schematic.toml.

| Corner | Model bandwidth (MHz) | Transistors (MHz) | Error (%) | Model Zt (dBΩ) | Model noise to 100 MHz (nA) | Filtered σ, model / transistors (nA) | Sensitivity (dBm) | Whole-band sensitivity (dBm) |
|---|---|---|---|---|---|---|---|---|
| tt | 142.0 | 141.3 | 0.45 | 77.77 | 43.4 | 43.6 / 43.7 | −27.67 | −24.01 |
| ss_cold | 133.5 | 132.6 | 0.66 | 80.53 | 35.9 | 35.7 / 35.8 | −28.54 | −25.19 |
| ss_hot | 131.1 | 130.6 | 0.44 | 78.10 | 46.6 | 46.5 / 46.2 | −27.40 | −24.07 |
| ff_cold | 157.0 | 156.4 | 0.37 | 77.27 | 41.1 | 41.8 / 42.2 | −27.86 | −23.86 |
| ff_hot | 159.9 | 159.6 | 0.17 | 75.05 | 53.0 | 54.2 / 54.2 | −26.73 | −22.72 |
| ss_lowpoly_1v62_cold | 139.6 | 138.9 | 0.48 | 76.93 | 42.9 | 42.9 / 43.3 | −27.75 | −23.81 |
| ss_lowpoly_1v62_hot | 145.6 | 145.1 | 0.33 | 74.84 | 54.8 | 55.4 / 55.3 | −26.64 | −22.71 |
| ss_lowpoly_1v98_cold | 147.8 | 147.2 | 0.45 | 77.81 | 41.8 | 42.1 / 42.5 | −27.83 | −23.88 |
| ss_lowpoly_1v98_hot | 152.4 | 152.0 | 0.30 | 75.61 | 53.6 | 54.6 / 54.6 | −26.70 | −22.76 |
| ss_1v98_cold | 141.8 | 141.0 | 0.59 | 81.39 | 35.1 | 35.2 / 35.3 | −28.61 | −25.24 |
| ss_1v98_hot | 136.6 | 136.1 | 0.37 | 78.99 | 45.8 | 45.9 / 45.7 | −27.45 | −24.14 |
| ff_highpoly_1v62_cold | 128.3 | 127.7 | 0.47 | 79.72 | 36.1 | 35.6 / 35.7 | −28.55 | −25.18 |
| ff_highpoly_1v62_hot | 127.8 | 127.2 | 0.42 | 76.43 | 47.0 | 46.6 / 46.3 | −27.39 | −23.91 |
| ff_highpoly_1v98_cold | 136.4 | 135.8 | 0.41 | 80.68 | 35.2 | 35.1 / 35.2 | −28.62 | −25.26 |
| ff_highpoly_1v98_hot | 132.4 | 131.9 | 0.32 | 78.32 | 45.9 | 45.8 / 45.6 | −27.46 | −24.11 |
| ff_1v62_cold | 148.2 | 147.6 | 0.39 | 76.31 | 42.1 | 42.5 / 42.9 | −27.79 | −23.78 |
| ff_1v62_hot | 153.6 | 153.3 | 0.23 | 73.37 | 54.1 | 55.1 / 55.1 | −26.66 | −22.56 |

The fitted parameters on the extracted core are given below, from the same run. The noise densities are one-sided, IN and EN at the input and EO2 at the output below the stage-2 pole.

| Corner | ZT1 (Ω) | F1 (MHz) | Q1 | AF | A2 | F2 (MHz) | VCLIP (V) | IN (pA/√Hz) | EN (nV/√Hz) | EO2 (nV/√Hz) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 2595 | 399.8 | 0.332 | 0.877 | 3.399 | 713 | 0.869 | 3.91 | 3.60 | 9.63 |
| ss_cold | 2892 | 367.3 | 0.340 | 0.873 | 4.217 | 634 | 0.864 | 3.27 | 3.14 | 9.08 |
| ss_hot | 3194 | 343.8 | 0.356 | 0.861 | 2.927 | 559 | 0.826 | 4.10 | 4.28 | 11.80 |
| ff_cold | 2120 | 468.8 | 0.314 | 0.888 | 3.875 | 929 | 0.847 | 3.79 | 2.99 | 7.93 |
| ff_hot | 2370 | 451.5 | 0.332 | 0.874 | 2.728 | 798 | 0.867 | 4.71 | 3.94 | 10.40 |

## 8 Sensitivity and eye

The sensitivity is taken as optical receivers are measured, through the fourth-order Bessel-Thomson reference receiver with its −3 dB point at 112.5 MHz, 0.75 times the bit rate, applied to signal and noise alike. σ is the rms output noise after that filter divided by the filtered midband transimpedance. The average optical power at the sensitivity is

Pavg = Q·σ·(r + 1) / (R·(r − 1))

with Q = 7.03 for a bit error ratio of 10⁻¹², an extinction ratio r = 10^0.6 (6 dB) and a responsivity R = 0.3 A/W. The stretch row `sensitivity` of the specification asks for at most −27 dBm, estimated from the model's noise. The whole-band sensitivity, from the output noise with no filtering, is printed beside it as the bound for a decision circuit with no filter of its own.

The sensitivity at every corner is given in the tables of section 7. On the extracted core it runs from −28.54 dBm (ss_cold) to −26.73 dBm (ff_hot), so the stretch row is met at four of the five locked corners and missed at ff_hot by 0.27 dB. On the schematic it is also missed at three crossings that are hot and fast or low-poly, down to −26.64 dBm at ss_lowpoly_1v62_hot. The filtered σ needed at ff_hot is 51.0 nA against 54.2 nA. The feedback resistors' thermal noise is a little over half of that, and a longer RF would lower it only as 1/RF while it takes the bandwidth down at once. The stretch row gates nothing and stays printed as unmet. The whole-band sensitivity, with no filter, is −25.19 to −22.72 dBm on the extracted core.

`make eye` runs a PRBS7 record of at least 10⁵ bits at 150 Mb/s through the model and the same reference filter, with seeded Gaussian noise of the fitted densities. It runs at tt and at the corner of worst sensitivity, each at the sensitivity level and 3 dB above it, and scans the sampling phase for the largest measured Q. The record, with the measured Q against its estimate, the eye height and width and the bit errors, is kept in `doc/eye_record.md`, and the eye is drawn into `doc/eye.png`.

The record of the model of commit 3793938 is summarised below. At each level the light is the photocurrent of that average power at 0.3 A/W and 6 dB extinction, on inp alone. The estimated Q is the OMA over twice the filtered σ of the model bench, and the measured Q is (mean1 − mean0)/(σ1 + σ0) at the best sampling phase.

| Corner | Level (dBm) | Estimated Q | Measured Q | Eye height (mV) | Eye width (UI) | Bit errors in 10⁵ |
|---|---|---|---|---|---|---|
| tt | −27.67 | 7.03 | 6.89 | 1.71 | 0.625 | 0 |
| tt | −24.67 | 14.03 | 13.41 | 6.43 | 0.812 | 0 |
| ff_hot | −26.73 | 7.03 | 6.98 | 1.62 | 0.625 | 0 |
| ff_hot | −23.73 | 14.03 | 13.75 | 5.95 | 0.825 | 0 |

Every measured Q lies within 4.4 % of its estimate. The small shortfall is the intersymbol interference of the finite bandwidth and the reference receiver, which the estimate leaves out.

## 9 Verification

Three configurations of the sign-off command judge BUNTA, as listed below.

| Configuration | Kind | Cells | Judges |
|---|---|---|---|
| signoff/bunta.toml | models | five leaf cells, the core by its extraction | every locked row and project row on the extracted core, and the planted faults |
| signoff/bunta_schematic.toml | models | five leaf cells from their schematics | every locked row and project row on the schematic, the saturation margins, and every row at the twelve crossings |
| signoff/bunta_core.toml | analog | bunta_core alone, by its layout | DRC, LVS, extraction and the bandwidth row on the extracted core |

Each bench is a plain ngspice deck in `benches/`, except the model bench, which is one Tcl command. Every bench first repeats the production trim, prints the codes, the trim temperature and the run supply, and then restores the corner. The benches and the rows that they serve are listed below.

| Bench | Measures | Rows |
|---|---|---|
| ac | AC from 1 MHz to 3 GHz into inp, output level, tail current after trim | bandwidth, transimpedance, ocm, ocm_mismatch, tail_current, tail_current_mismatch, replica_tracking |
| tempco | bandwidth at eight temperatures from −40 to 125 C, slope at 50 C of every code | bandwidth_ratio, bandwidth_ratio_typical, bandwidth_ratio_crossings |
| noise | `.noise` referred by abs(Zt(f)), 10 kHz to 100 MHz | noise |
| loop | Tian loop gain with matched probes in both RF paths, and of the CMFB loop | phase_margin_feedback, phase_margin_cmfb |
| startup | vdd and codes ramped from 0 V over 1 µs and 1 ms | startup, startup_device |
| cmrr | 10 MHz from the substrate node through both photodiodes | cmrr |
| supply | mean supply current over 1 µs of transient | supply_current |
| prbs | 2 µA and 8 µA PRBS7 records at 150 Mb/s, decided at the bit centre | function_typical, function |
| bias_loop | return ratios of the three bias loops | pm_bias_vgs, pm_bias_ref, cgm_loop_gain |
| block_tail | tail over replica at every magnitude code | replica_tracking_codes |
| headroom | VDS − VDSAT of the squeezed devices, schematic only | headroom_tail, headroom_sink, headroom_m2, headroom_m7, headroom_cmfb_tail, headroom_cmfb_pair |
| model | block simulations, fit, Icarus run, comparison with the transistors | model_bandwidth, sensitivity, model_own_bandwidth, model_own_transimpedance, model_own_noise, model_noise_agreement |

The photodiodes are bench models of 1 pF each to a substrate node, with the signal current out of inp only and 0.5 ns edges. Both configurations of kind models run every row at the five locked corners, or at the corners that a row names, and the schematic configuration adds the twelve crossings. The mismatch rows `cmrr`, `ocm_mismatch` and `tail_current_mismatch` run 30 fixed-seed samples at tt in both. Each block's shortest bench was also run once outside CI at all seventeen corners, at commit 36a18eb, and no block stopped working or missed there.

Three faults are planted as patches that the sign-off command applies to a copy of the project. Each patch says in its first lines that it is a deliberate test bug. They are listed below with their results in the CI run of f37fc2e, signoff run of signoff/bunta.toml.

| Fault | Slip | Row that catches it | Result |
|---|---|---|---|
| dead_startup | the constant-gm cell's start-up device never turns on | `startup` | caught at four of the five corners, no settling within the 1020 µs run at tt |
| unmirrored_inn | inn and fbn routed the long way through the empty metal2 track of the supply ring, about 300 fF more than inp and fbp | `cmrr` on the extracted core | caught, 24.1 to 24.6 dB over all 30 samples |
| long_feedback | every feedback segment drawn twice as long in the layout and the schematic, so RF doubles | `model_own_bandwidth` | caught, model bandwidth 71.7 to 86.8 MHz over the five corners |

Without its start-up device the constant-gm cell still starts at ff_hot, in 2.70 µs, so that corner alone does not catch the fault. The unmirrored core passed DRC and LVS when signoff/bunta_core.toml was run on a patched copy outside CI, so only extraction sees it. The Tcl measurement and trim code has tcltest cases in `tests/`, with its inputs in `tests/cases/`. The cases include a synthetic single-pole response of known corner, code picks with unequal inputs in both orders, and a missing ngspice result that must fail.

The model has a self-checking testbench, `model/bunta_tb.sv`, which the model bench runs at every corner on that corner's parameters. A step of photocurrent must give the model's transimpedance within 1 %, light on inp must raise outp, and any output that is not finite fails. `make model-test` runs it, and the reference receiver's own testbench, on a hand-written parameter set. The model builder in `tcl/model.tcl` has tcltest cases for its pole fits on synthetic responses of known poles, its noise split, the clipping swing with the larger side on either end, and ngspice tables that are missing, truncated or garbled, which must fail.

`.ci/run` installs the Debian packages that it needs and checks for the tools, then runs `make test`, which runs the tcltest cases, the model's testbenches and `signoff run` on every configuration in `signoff/`, and prints `signoff/pending` at the end. In the CI run of f37fc2e on a clean clone with an empty HOME, 137 of 137 tcltest cases passed, both model testbenches passed, all three configurations ended SIGNOFF PASS with the three faults caught, and the whole run took 8 minutes on 8 cores. Only SIGNOFF PASS is signed off, and a row once met fails CI when it is missed. Nothing is pending. The sensitivity is a stretch row, which is printed and gates nothing, and it is missed at the corners given in section 8.
