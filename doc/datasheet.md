<!--
  ----------------------------------------------------------------------
  datasheet.md  BUNTA transimpedance amplifier datasheet
  ----------------------------------------------------------------------
-->

# BUNTA datasheet

## 1 Description

BUNTA is a fully differential 150 Mb/s shunt-feedback transimpedance amplifier, delivered as a hard macro on SKY130 (sky130A) for a 1.8 V supply. It reads the large integrated 850 nm photodiode of an automotive optical-link receiver and drives the on-chip limiting amplifier that follows it. The signal photodiode sits on `inp` and a dummy photodiode, shielded from light, on `inn`, so substrate crosstalk through the two 1 pF junctions arrives as common mode.

The input stage is an nfet_01v8 differential pair (M1a, M1b, 300/0.25 µm each) with 250 Ω res_high_po drain loads. A 3.6 kΩ res_high_po feedback resistor, two 1.8 kΩ segments 2.85 µm wide, runs from each drain to its own gate, so the pair sets its own input common mode. Low-Vt nMOS source followers, 120/0.5 µm, shift the drains down into a pfet_01v8_lvt second stage with 1.15 kΩ loads to vss. A common-mode feedback (CMFB) loop sets the second-stage tail M7 so that the output common mode equals VOCM, 0.45 V, which a current-mode bandgap makes from the kit's vertical pnp and like res_high_po units. Light on `inp` raises `outp`.

The input-pair tail current has a trimmed temperature slope. A bias generator makes a constant-gm current that rises about +0.4 %/K and a VSG/R current that falls about −0.38 %/K, both about 20 µA at 27 C. A 3-bit slope code s mixes them as Iref = Ivgs + (s/4)·(Icgm − Ivgs), and a 3-bit magnitude code sets the tail current from Iref through a DAC of 4 fixed units and binary units of 1, 2 and 4. The production trim sets the magnitude code for the target current and then the slope code for zero bandwidth slope against temperature at 50 C. A cascoded replica of the DAC at 1/32 of its width brings the tail current out on `ibtest` for the tester.

The signal path and the bias are shown below.

```
 signal PD ── inp ─┐   ┌──────────────────────┐ d1p ┌───────────┐ g2p ┌──────────────────────┐ outn
                   ├──►│ stage 1              ├────►│ followers ├────►│ stage 2              ├─────►
 dummy PD ─── inn ─┘   │ M1a, M1b             │ d1n │ MFa, MFb  │ g2n │ M2a, M2b (pMOS)      │ outp
                       │ RD 250 Ω to vdd      ├────►│ low Vt    ├────►│ RL 1.15 kΩ to vss    ├─────►
                       │ RF 3.6 kΩ, d1 to in  │     └───────────┘     │ tail M7              │
                       └──────────┬───────────┘                       └──────────▲───────────┘
                                  │ tail1                                        │ ptail
                       ┌──────────┴───────────┐                       ┌──────────┴───────────┐
 mag2..0 ─────────────►│ tail DAC, 4 to 11    ├──► ibtest             │ CMFB amplifier       │◄── outp, outn
                       │ units, 1/32 replica  │    (vss, or tester)   │ MIM compensated      │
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
| bunta_cmfb | 47 kΩ output sense pair, low-Vt pMOS error amplifier, 2.9 pF MIM compensation in four units, drive of M7 |
| bunta_bias | constant-gm and VSG/R cells with their start-ups, signed slope mix, VOCM bandgap with its start-up |
| bunta_tail | magnitude DAC for tail1 and its cascoded 1/32 replica on ibtest |

BUNTA has no clocked logic and no pads. The codes are static pins held by the receiver's fuse register, and every steering switch is a transistor inside bunta_bias and bunta_tail. A static pin, `pd`, stops every current of the macro when it is high (section 3.8), through switches inside bunta_bias and bunta_cmfb.

## 2 Pins

The pins of `bunta` are given in the next table.

| Pin | Direction | Description | Level |
|---|---|---|---|
| inp | input | signal photodiode cathode, photocurrent flows out of the pin | DC set by stage 1 through RF, 1 pF photodiode |
| inn | input | dummy photodiode cathode | as inp, no photocurrent |
| outp, outn | output | differential output into the limiting amplifier | common mode 0.45 V ± 10 %, 100 fF load a side |
| mag2..0 | static input | magnitude code, binary, reset value 3 | CMOS, vss or vdd |
| slope2..0 | static input | slope code, binary, reset value 4 | CMOS, vss or vdd |
| pd | static input | power-down, high stops every current of the macro (section 3.8) | CMOS, vss or vdd, low in operation |
| ibtest | output | replica of the input-pair tail current, 1/32 | sunk from a tester held at 0.9 V during the trim, 78.125 µA at the trim target, and tied to vss in operation, which turns the replica off |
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
| Voltage on ibtest in operation, tied to vss | | 0 | | V |

The rows are judged at five locked corners, listed below. Every figure is taken after the production trim of section 4, which each bench repeats at 27 C and 1.80 V before it restores the corner.

| Corner | MOS | Poly resistance and MIM capacitance | Supply (V) | Temperature (C) |
|---|---|---|---|---|
| tt | tt | typical | 1.80 | 27 |
| ss_cold | ss | high | 1.62 | −40 |
| ss_hot | ss | high | 1.62 | 125 |
| ff_cold | ff | low | 1.98 | −40 |
| ff_hot | ff | low | 1.98 | 125 |

Twelve crossings add the other poly corner and the other supply end to each MOS corner, at both temperatures (section 3.7). Each figure below is given as schematic / extracted core. The schematic figure comes from the configuration bunta_schematic, which simulates every cell from its schematic with estimated wire loads. The extracted figure comes from the configuration bunta, which simulates the drawn core from its capacitance-only extraction and the other four cells from their schematics, with estimated routes between the cells. A figure that probes a device by name is taken on the schematic only, which holds for the drawn cells too, because a capacitance-only extraction leaves every DC current unchanged. The column Set by tells whether the limit is the BUNTA specification's (binding rows, stretch rows, or the locked rows that show function, stability and start-up) or a row of the project's own.

### 3.2 Transfer, noise and supply

The figures below come from `make test` at commit e74f321, signoff run of signoff/bunta_schematic.toml and signoff run of signoff/bunta.toml.

| Figure | Row | Limit | Set by | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|---|---|
| Bandwidth, −3 dB (MHz) | `bandwidth` | ≥ 100 | specification | 126.1 / 127.1 | 118.4 / 119.4 | 116.6 / 117.6 | 139.6 / 140.6 | 142.5 / 143.7 |
| Midband transimpedance at 1 MHz (dBΩ) | `transimpedance` | ≥ 72 | specification | 78.84 / 78.84 | 81.63 / 81.63 | 79.23 / 79.24 | 78.36 / 78.36 | 76.09 / 76.08 |
| Bandwidth ratio, −40 to 125 C | `bandwidth_ratio` | ≤ 1.35 | specification | 1.021 / 1.022 | 1.031 / 1.031 |  | 1.027 / 1.028 |  |
| Bandwidth ratio at typical | `bandwidth_ratio_typical` | ≤ 1.15 | specification, stretch | 1.021 / 1.022 | | | | |
| Input noise, 10 kHz to 100 MHz (nA rms) | `noise` | ≤ 80 | specification | 40.2 / 40.1 | 33.6 / 33.6 | 43.2 / 43.1 | 38.2 / 38.2 | 48.6 / 48.6 |
| Supply current after a power-up from 0 V (mA) | `supply_current` | ≤ 8 | specification | 4.25 / 4.25 | | | | |
| Bit errors, 2 and 8 µA PRBS7 at 150 Mb/s | `function` | 0 | specification | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 |

The tempco bench sweeps −40 to 125 C itself, so the bandwidth ratio is judged at one corner of each process and supply. The supply current is bound at typical only. ibtest is tied to vss as in operation, so the replica draws nothing. The noise is the output noise of `.noise` referred to the input by |Zt(f)| at every frequency. Its band starts at 10 kHz, below which the limiting amplifier's offset loop cuts. Every deck takes its −3 dB point from benches/bandwidth.inc, 3 dB below the reading at 1 MHz at the first falling crossing.

A few further figures at tt help to place these rows. They come from `make test` at commit e74f321, signoff run of signoff/bunta_schematic.toml, except the bias cell currents, which come from `signoff sim signoff/bunta_schematic.toml block_bias --corner tt` at commit 9369d07, whose bias cell is that of e74f321.

| Figure | Value |
|---|---|
| Shunt-feedback loop gain at low frequency, crossover | 13.7 dB, 100.2 MHz |
| Stage-1 common-mode loop gain, largest | −16.4 dB |
| CMFB loop gain at low frequency, crossover | 40.5 dB, 23.4 MHz |
| Output noise to 100 MHz | 0.319 mV rms |
| Differential eye at the bit centre, 2 µA and 8 µA PRBS7 | 16.4 mV, 65.4 mV |
| Delay of the output behind the photocurrent | 1.25 ns |
| Constant-gm and VSG/R currents at 27 C | 20.24 µA, 20.82 µA |

### 3.3 Stability and start-up

The figures below come from `make test` at commit e74f321, signoff run of signoff/bunta_schematic.toml and signoff run of signoff/bunta.toml. The start-up device current is taken on the schematic only.

| Figure | Row | Limit | Set by | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|---|---|
| Phase margin, shunt-feedback loop (deg) | `phase_margin_feedback` | ≥ 50 | specification | 99.0 / 98.4 | 98.1 / 97.5 | 96.9 / 96.3 | 100.7 / 100.2 | 98.6 / 98.0 |
| Phase margin, CMFB loop (deg) | `phase_margin_cmfb` | ≥ 50 | specification | 68.7 / 68.7 | 71.7 / 71.7 | 72.0 / 72.0 | 64.9 / 64.9 | 67.0 / 66.9 |
| Start-up settling (µs) | `startup` | ≤ 10 | specification | 1.64 / 1.64 | 2.24 / 2.25 | 2.61 / 2.61 | 1.50 / 1.49 | 1.70 / 1.71 |
| Start-up device current (%) | `startup_device` | ≤ 1 | project | 1.5e−6 | 2.5e−9 | 1.8e−4 | 8.4e−9 | 4.0e−4 |
| Phase margin, VSG/R cell (deg) | `pm_bias_vgs` | ≥ 50 | project | 83.0 / 83.0 | 83.9 / 83.9 | 85.6 / 85.6 | 80.6 / 80.6 | 90.6 / 90.6 |
| Phase margin, VOCM bandgap (deg) | `pm_bias_ref` | ≥ 50 | project | 68.1 / 68.1 | 65.7 / 65.7 | 72.3 / 72.3 | 64.6 / 64.6 | 71.1 / 71.1 |
| Constant-gm loop gain, largest | `cgm_loop_gain` | ≤ 0.9 | project | 0.643 / 0.643 | 0.599 / 0.599 | 0.655 / 0.655 | 0.628 / 0.628 | 0.702 / 0.702 |

Start-up is shown by ramping vdd and the code pins from 0 V over 1 µs and over 1 ms. The settling time counts from the end of the ramp until five quantities stay within 2 % of an operating point that nodesets hold in the running state, so a cell that stays off cannot pass. They are the tail current, through the drop on RD, the constant-gm current, through the voltage on its resistor, the VSG/R current, through the drop on its resistor, VOCM and the output common mode. The bench reads only labelled nets, and it stops when a net that a nodeset names is missing, since ngspice would drop that nodeset with a warning. The start-up device current is the largest of the three start-up devices after settling, against its own cell's current, from the startup_devices bench. The bias loop margins come from return ratios inside bunta_bias by Blackman's impedance formula. The constant-gm cell is a positive loop, which runs only while its gain stays below one.

### 3.4 Output level and trim

The figures below come from `make test` at commit e74f321, signoff run of signoff/bunta_schematic.toml and signoff run of signoff/bunta.toml. The tail current and the replica figures probe devices by name and are taken on the schematic only, by the tail_trim and tail block benches.

| Figure | Row | Limit | Set by | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|---|---|
| Output common mode against 0.45 V (%) | `ocm` | ±10 | project | −0.91 / −0.91 | −1.79 / −1.80 | −0.62 / −0.63 | −1.62 / −1.62 | −0.10 / −0.09 |
| Tail current against 2.5 mA after trim (%) | `tail_current` | ±18.8 | project | −2.40 | +6.07 | +6.07 | +6.37 | +6.37 |
| Tail current against 32 readings (%) | `replica_tracking` | ±1 | project | −0.10 | +0.11 | +0.11 | −0.24 | −0.24 |
| Worst tail against 32 readings over the codes (%) | `replica_tracking_codes` | ≤ 1 | project | 0.45 | 0.66 | 0.46 | 0.50 | 0.64 |
| Magnitude code after trim | | | | 2 | 4 | 4 | 1 | 1 |
| Slope code after trim | | | | 4 | 4 | 4 | 4 | 4 |

The tail current limit is half the widest magnitude step (12.5 %, at code 0) plus one slope step (6.3 %), because the slope code is set after the magnitude pick and moves the tail on the poly-corner dies. The worst error over the codes comes from the tail block alone, with tail1 held from 0.45 to 0.75 V. The codes are the same in both configurations.

### 3.5 Saturation margins

The margin VDS − VDSAT of each device that the worst corners squeeze is held to 50 mV. The bench probes devices by name, which extraction renumbers, so it runs on the schematic only, and a capacitance-only extraction leaves the operating point unchanged. The figures below come from `make test` at commit e74f321, signoff run of signoff/bunta_schematic.toml.

| Device | Row | Limit (V) | Set by | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|---|---|
| Input-pair tail | `headroom_tail` | ≥ 0.05 | project | 0.510 | 0.392 | 0.181 | 0.751 | 0.513 |
| Follower sinks, smaller of the two | `headroom_sink` | ≥ 0.05 | project | 0.659 | 0.541 | 0.329 | 0.908 | 0.657 |
| Stage-2 pair M2, smaller of the two | `headroom_m2` | ≥ 0.05 | project | 0.653 | 0.741 | 0.267 | 0.916 | 0.425 |
| M2b with 8 µA of photocurrent and 19.4 mV of offset | `headroom_m2_signal` | ≥ 0.05 | project | 0.600 | 0.674 | 0.211 | 0.866 | 0.379 |
| Stage-2 tail M7 | `headroom_m7` | ≥ 0.05 | project | 0.349 | 0.180 | 0.486 | 0.310 | 0.610 |
| CMFB amplifier tail | `headroom_cmfb_tail` | ≥ 0.05 | project | 0.627 | 0.343 | 0.482 | 0.803 | 0.871 |
| CMFB amplifier pair, vctl side | `headroom_cmfb_pair` | ≥ 0.05 | project | 0.286 | 0.435 | 0.226 | 0.310 | 0.096 |
| CMFB amplifier pair, mirror side | `headroom_cmfb_pair_mirror` | ≥ 0.05 | project | 0.325 | 0.501 | 0.257 | 0.348 | 0.090 |
| Bandgap amplifier tail | `headroom_bandgap_tail` | ≥ 0.05 | project | 0.205 | 0.258 | 0.089 | 0.282 | 0.107 |
| Replica cascode at the trim, ibtest at 0.9 V | `headroom_replica_cascode` | ≥ 0.05 | project | 0.110 | 0.207 | 0.207 | 0.062 | 0.062 |
| Replica level-shift feed XRFEED at the trim | `headroom_replica_feed` | ≥ 0.05 | project | 0.168 | 0.274 | 0.274 | 0.109 | 0.109 |

M2b is squeezed when light raises outp. Its row holds the largest PRBS photocurrent, 8 µA, as DC, plus the input current that gives 19.4 mV of differential offset at the output, the worst of an earlier mismatch run, in the direction that raises outp. The replica cascode is judged at 27 C and 1.80 V with ibtest at 0.9 V, at the readings that decide the trim (R0, the picked magnitude code and its neighbours, and the trimmed codes). At magnitude code 0 on the fast, high-poly die it has only 12 mV, at a reading far from the target. XRFEED, which sets the cascode's gate, is judged at the same codes.

### 3.6 Mismatch

Thirty fixed-seed samples at tt draw from the kit's mismatch sections, and matched devices are separate instances. The figures below come from `make test` at commit e74f321, signoff run of signoff/bunta_schematic.toml and signoff run of signoff/bunta.toml, over the 30 samples.

| Figure | Row | Limit | Set by | Schematic | Extracted core |
|---|---|---|---|---|---|
| Common-mode to differential rejection at 10 MHz, worst (dB) | `cmrr` | ≥ 30 | specification | 41.64 | 43.64 |
| The same with the dummy photodiode 1 % above the signal one, worst (dB) | `cmrr_dummy_high` | ≥ 30 | project | 36.04 | 35.65 |
| The same with the dummy photodiode 1 % below the signal one, worst (dB) | `cmrr_dummy_low` | ≥ 30 | project | 34.74 | 36.07 |
| Output common mode against 0.45 V (%) | `ocm_mismatch` | ±10 | project | −4.07 to +2.46 | −4.07 to +3.36 |
| Tail current against 2.5 mA after trim (%) | `tail_current_mismatch` | ±18.8 | project | −6.06 to +8.51 | |
| Tail current against 32 readings (%) | | | | −2.47 to +3.51 | |
| Differential output offset, no light (mV) | | | | −10.9 to +16.4 | −13.1 to +11.9 |

The rejection is the differential transimpedance over the transimpedance from the substrate node through both photodiodes. Because the tail blocks common mode, it is set mainly by the match of RFa and RFb, and a mismatch of the two photodiodes caps it near C/ΔC, 40 dB at 1 %. The output offset of up to 16.4 mV is about the swing of a 1.9 µA photocurrent, which the limiting amplifier's offset loop must cancel. The replica's own mismatch adds up to 4.7 % to the trim error, since the trimmed replica is only 4 to 11 fingers of 2.5/0.5 µm, and the row `replica_tracking` is held on the nominal dies only.

### 3.7 Crossings

The poly corner moves apart from the MOS corner, and every row binds over the whole supply and temperature range, so the schematic configuration also runs every row at twelve crossings. A crossing's name gives the MOS corner, the poly corner where it differs from the locked one (ss runs with high poly and ff with low poly), the supply and the temperature. The figures below come from `make test` at commit e74f321, signoff run of signoff/bunta_schematic.toml. The smallest margin is over the eleven rows of section 3.5, the bandwidth ratio is taken at the cold corner of each die and supply, and the codes are magnitude / slope after trim.

| Crossing | Bandwidth (MHz) | Zt (dBΩ) | Noise (nA) | PM feedback (deg) | PM CMFB (deg) | Start-up (µs) | OCM (%) | Tail (%) | Smallest margin (V) | Sensitivity (dBm) | Bandwidth ratio | Codes |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_lowpoly_1v62_cold | 123.4 | 78.03 | 39.8 | 104.3 | 68.1 | 1.89 | −1.82 | −7.68 | 0.069 | −28.28 | 1.051 | 0 / 4 |
| ss_lowpoly_1v62_hot | 129.0 | 75.95 | 50.2 | 101.1 | 65.6 | 2.08 | −0.47 | −7.68 | 0.073 | −27.18 |  | 0 / 4 |
| ss_lowpoly_1v98_cold | 130.9 | 78.92 | 38.9 | 102.7 | 65.3 | 1.55 | −1.66 | −7.68 | 0.110 | −28.34 | 1.037 | 0 / 4 |
| ss_lowpoly_1v98_hot | 135.3 | 76.67 | 49.2 | 100.0 | 64.4 | 1.75 | −0.26 | −7.68 | 0.075 | −27.24 |  | 0 / 4 |
| ss_1v98_cold | 126.1 | 82.48 | 32.8 | 96.9 | 70.4 | 1.58 | −1.64 | +6.07 | 0.207 | −29.08 | 1.040 | 4 / 4 |
| ss_1v98_hot | 121.8 | 80.04 | 42.4 | 96.1 | 71.3 | 2.38 | −0.44 | +6.07 | 0.090 | −27.96 |  | 4 / 4 |
| ff_highpoly_1v62_cold | 114.1 | 80.81 | 33.8 | 98.6 | 71.4 | 1.73 | −1.75 | −1.00 | 0.159 | −29.04 | 1.023 | 4 / 4 |
| ff_highpoly_1v62_hot | 113.5 | 77.83 | 43.5 | 97.3 | 74.0 | 2.52 | −0.73 | −1.00 | 0.074 | −27.91 |  | 4 / 4 |
| ff_highpoly_1v98_cold | 121.6 | 81.77 | 32.9 | 97.4 | 70.4 | 1.59 | −1.59 | −1.00 | 0.159 | −29.10 | 1.034 | 4 / 4 |
| ff_highpoly_1v98_hot | 118.2 | 79.37 | 42.6 | 96.5 | 73.3 | 2.35 | −0.43 | −1.00 | 0.098 | −27.97 |  | 4 / 4 |
| ff_1v62_cold | 131.6 | 77.41 | 39.1 | 102.1 | 66.3 | 1.73 | −1.76 | +6.37 | 0.062 | −28.30 | 1.042 | 1 / 4 |
| ff_1v62_hot | 136.5 | 74.76 | 49.6 | 99.5 | 68.0 | 1.95 | −0.43 | +6.37 | 0.062 | −27.19 |  | 1 / 4 |

Every row held at every crossing. The bandwidth ratio there is held by the project's row `bandwidth_ratio_crossings` at the specification's 1.35. The lowest transimpedance, 74.76 dBΩ, and the lowest bandwidth, 113.5 MHz, both fall at fast devices and 1.62 V when hot. The three smallest margins are the replica cascode with 0.062 V at ff_1v62_cold and ff_1v62_hot, M7 with 0.069 V at ss_lowpoly_1v62_cold, and the bandgap amplifier tail with 0.073 V at ss_lowpoly_1v62_hot. At the crossings the bias loop margins run from 64.6 to 93.6 degrees, the constant-gm loop gain peaks at 0.707, the replica tracks the tail within −0.24 to +0.11 %, and no record had a bit error.

### 3.8 Power-down

With `pd` high every current of the macro stops and the codes keep their values. One inverter in bunta_bias makes the complement of pd, and every switch sits on a gate or bias node, never in series with the signal path or the tail. The switches are listed below.

| Cell | Node | Held at | Effect |
|---|---|---|---|
| bunta_bias | pg | vdd | constant-gm pMOS off, with every mirror copy and slope-mix unit |
| bunta_bias | nd | vdd, through a 4 µm long clamp | VSG/R follower XMPF off |
| bunta_bias | refp | vdd, through an 8 µm long clamp | bandgap branches and XP3 off |
| bunta_bias | ng, nv, nbias, nsum | vss | nMOS halves off, follower sinks and CMFB bias off, tail DAC off |
| bunta_bias | sx_cgm, sx_vgs, sx_ref | vss, with each weak pull-up cut by a series pMOS | no start-up device conducts |
| bunta_cmfb | ptail | vdd | stage-2 tail M7 off |
| bunta_cmfb | vctl | vss, through a 4 µm long clamp | drive of M7 off |

The core needs no switch. With the tail and M7 off, RD pulls d1p and d1n to vdd, RF takes inp and inn there too, and RL takes outp and outn to vss, so the photodiodes stay reverse biased. The two outputs then sit equal at vss, which is outside the limiting amplifier's input range, so the receiver must hold the limiting amplifier off with the same pd. BUNTA does not give a defined logic level in the mode. gv is not clamped, because XRVGS pulls it to vdd once XMPA is off, and a clamp there would leave XMPF at full VDS and leaking.

An off switch still leaks into the node it guards, so the clamps on the high-impedance nodes nd, refp and vctl are long. The output common mode at ff_hot, from the ac bench on the extracted core, was −0.0890 % before the mode was added (commit 07412e3) and with the clamp lines deleted, and −0.0894 % with the clamps (commit 9369d07), so the clamps move the output level by 0.002 mV.

The release is a start-up. After power-down nd starts at vdd, so only the VSG/R cell's start-up device can pull it down, and the release is the one start-up that shows that device. A supply ramp never needs it, because the MIM capacitance on nd holds it at vss while vdd rises.

The powerdown bench ramps the supply from 0 V over 1 µs with pd low, asserts pd at 12 µs, reads the mean supply current and the outputs from 22 to 24 µs, and releases pd at 24 µs. The wake-up time counts from the release until the five start-up quantities of section 3.3 stay within 2 % of their running levels, which come from an operating point with nodesets in the running state, so a cell that stays off cannot pass. The figures below come from `make test` at commit e74f321, signoff run of signoff/bunta_schematic.toml and signoff run of signoff/bunta.toml.

| Figure | Row | Limit | Set by | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|---|---|
| Supply current with pd high (µA) | `pd_supply_current` | ≤ 50, ≤ 1 at tt | project | 0.0291 / 0.0294 | 0.0111 / 0.0114 | 0.582 / 0.578 | 0.00964 / 0.01 | 10.3 / 10.4 |
| Wake-up after pd falls (µs) | `wake_up` | ≤ 10 | project | 1.69 / 1.66 | 2.36 / 2.36 | 2.59 / 2.58 | 1.62 / 1.63 | 1.85 / 1.83 |
| Largest distance of outp and outn from vss with pd high (mV) | `pd_output_level` | ≤ 50 | project | 0.00269 / 0.00262 | 0.00071 / 0.000827 | 0.127 / 0.124 | 0.000592 / 0.000653 | 3.27 / 3.33 |

At the twelve crossings, on the schematic, the supply current with pd high is at most 9.77 µA (ff_highpoly_1v98_hot), the wake-up at most 2.55 µs (ff_highpoly_1v62_hot) and the output level at most 4.35 mV (ff_highpoly_1v98_hot). The current with pd high is the leakage of the off devices, so it rises steeply with temperature and at the fast corner. With the gate of the VSG/R start-up device tied to vss in a copy, nd stays at vdd after the release and the wake-up never settles at tt and the two cold corners, which the planted fault dead_vgs_startup shows. At the hot corners the cell restarts from leakage alone, 5.37 µs after the release at ss_hot and 1.83 µs at ff_hot, so those corners cannot show the device.

## 4 Trim procedure

The production trim is one insertion at 27 C and 1.80 V, with `ibtest` held at 0.9 V by the tester. In operation ibtest is tied to vss, which turns the replica off, and the tester holds it at 0.9 V only while it trims the die. The trim runs in these steps:

1. With the codes at their reset values (magnitude 3, slope 4), the tester reads ibtest. This reading is R0.
2. Still at slope code 4, it reads ibtest at each of the eight magnitude codes and picks the code whose reading lies nearest 78.125 µA (2.5 mA / 32).
3. It takes the slope code from the slope table, at the row whose R0 lies nearest the die's own.

A reading outside 19.5 to 312.5 µA, a quarter to four times the target, means a bias that did not start or a shorted pin, and stops the trim. A die whose readings do not come within half a step of the target is refused by name and never trimmed with its error left. The DAC reaches the target for any R0 from 47.6 to 156 µA. `make trim DIE=tt|ss|ff|ss_lowpoly|ff_highpoly` runs the same procedure in Tcl with ngspice as the tester, and every bench repeats it in its own control block, so that a test can hold the two to the same codes.

The slope table is generated by `make slope-table` from the tempco bench at tt, ss_cold and ff_cold. For each die it picks the slope code whose bandwidth slope at 50 C lies nearest zero, and it fails when the slopes at codes 0 and 7 have the same sign or when its pick is an end code. The table in use was generated at commit 27e275a and written again, unchanged, at commit 4312327. It is given below.

| R0 (µA) | Die | Slope code |
|---|---|---|
| 72.49 | ss | 4 |
| 88.44 | tt | 4 |
| 114.97 | ff | 4 |

The bandwidth slope at 50 C of every code at the three table dies is given below in %/K, from the tempco bench of `make test` at commit e74f321, signoff run of signoff/bunta_schematic.toml.

| Die | R0 (µA) | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|---|
| ss | 72.50 | −0.255 | −0.203 | −0.147 | −0.086 | −0.020 | +0.051 | +0.128 | +0.211 |
| tt | 88.45 | −0.310 | −0.224 | −0.146 | −0.075 | −0.010 | +0.048 | +0.102 | +0.151 |
| ff | 114.99 | −0.362 | −0.230 | −0.131 | −0.056 | +0.001 | +0.046 | +0.080 | +0.107 |

The trim results on the five dies are given below, from the ac and tail_trim benches of `make test` at commit e74f321, signoff run of signoff/bunta_schematic.toml.

| Die | R0 (µA) | Magnitude code | Slope code | Reading after trim (µA) | Tail current after trim (mA) |
|---|---|---|---|---|---|
| tt | 88.45 | 2 | 4 | 76.32 | 2.440 |
| ss, high poly | 72.50 | 4 | 4 | 82.77 | 2.652 |
| ff, low poly | 114.99 | 1 | 4 | 83.30 | 2.659 |
| ss, low poly | 122.97 | 0 | 4 | 72.29 | 2.308 |
| ff, high poly | 68.47 | 4 | 4 | 77.35 | 2.475 |

The fast, high-poly die reads 68.47 µA, close to the slow die's 72.50 µA, so one reading cannot tell the two apart. Code 4 lies nearest zero on that die too, except at 1.98 V, where code 5 is nearer by 0.0004 %/K, and its bandwidth ratio with code 4 is 1.023 to 1.034.

## 5 Typical curves

The AC, temperature and noise curves come from the `make plots` run on the circuit of commit 4312327, which runs the benches through `signoff sim` with the core extracted, after the production trim. The AC curve is written by the ac bench itself, and the other two by the curve benches in `benches/plots/`. Their midband transimpedance and bandwidth at the five corners equalled the extracted-core figures of that run. The curves were not drawn again for commit e74f321. Its extracted bandwidths in section 3.2 lie up to 0.3 MHz above those of the curves' run, and its transimpedance and noise agree with that run to within 0.01 dB and 0.1 nA.

The differential transimpedance from 1 MHz to 3 GHz at the five locked corners is shown below. Every corner is flat to its −3 dB point, with no peaking.

![Transimpedance against frequency](plot_ac.png)

The bandwidth against temperature at tt, with the magnitude code as trimmed and every slope code from 0 to 7, is shown below. The curves meet near 30 C, where the constant-gm and VSG/R currents are nearly equal, and code 4 is the flattest.

![Bandwidth against temperature by slope code](plot_bw_temp.png)

The ratio of highest to lowest bandwidth from −40 to 125 C and the bandwidth at 20 C of each code are given below, from the same run.

| Slope code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| Bandwidth ratio | 1.678 | 1.445 | 1.268 | 1.123 | 1.022 | 1.134 | 1.295 | 1.511 |
| Bandwidth at 20 C (MHz) | 130.4 | 129.5 | 128.7 | 127.7 | 126.8 | 125.8 | 124.9 | 123.9 |

The input-referred noise current density from 10 kHz to 10 GHz at the five corners is shown below. It falls with flicker noise to a floor of 3.1 pA/√Hz (ss_cold) to 4.6 pA/√Hz (ff_hot) between 14 and 22 MHz, and rises steeply above about 100 MHz, where the M1 noise acts through the input capacitance and stage 2 adds its own.

![Input-referred noise density](plot_noise.png)

The eye of the model at tt, at the sensitivity level of section 8, is drawn by `make eye` into `doc/eye.png` and shown below.

![Eye at the sensitivity level](eye.png)

## 6 Layout and area

The core (input pair, drain loads, feedback resistors and stage 2) is drawn by `layout/core.tcl` in Magic with the kit's device generators and plain wires, and the GDS is written into build/ at every build. The other four cells are not drawn yet. The figures of the drawn core below come from `make test` at commit e74f321, signoff run of signoff/bunta_core.toml. The area is reported and not bounded.

| Figure | Value |
|---|---|
| Size | 74.97 × 84.53 µm |
| Area | 6337 µm² |
| Extracted wiring capacitance | 676 fF, no resistance |
| DRC, KLayout and Magic | no violation |
| LVS, netgen | match, 25 devices and 15 nets on each side |
| Bandwidth on the extracted core | 117.6 to 143.7 MHz over the five corners |
| Largest capacitance difference of a matched pair, row `wiring_symmetry` (≤ 3 fF, project) | 0.43 fF, g2p against g2n |

The KLayout run covers the front-end, back-end and off-grid rules. Density and antenna rules are not run on the core.

Every port lies on the cell's edge. The signal ports leave on metal4 over the supply ring, so the top level joins the core on metal4. fbp and fbn leave beside inp and inn as their mirror images, and the links from fbp to inp and from fbn to inn are left to the top level, since the loop bench opens the feedback there. The matched groups are placed common-centroid, as listed below.

| Group | Arrangement |
|---|---|
| Input pair M1a, M1b, 60 fingers of 5/0.25 µm each | two rows about the pair's axis, A B A B over B A B A, dummy units at both ends, shared tail1 source, substrate ring |
| Feedback segments, 2.85 × 14.6 µm | one row, A B, then the drain loads, then B A, all in one direction, a dummy at each end, each feedback end on its own side |
| Drain loads RDa, RDb and output loads RLa, RLb | A B pairs with a dummy at each end, the output loads at the centre returning to the supply ring |
| Stage 2 | M2a, M2b A B B A in one n-well on s2, with a dummy at each end and the well edge at least 2 µm from every device, and M7 in two halves in their own vdd wells |

The inp and inn wires, the d1p and d1n risers and the stage-2 tracks are mirror images about the core's axis, and the stage-2 tracks trade places at the axis. The two feedback midpoints share two metal2 tracks over the top resistor heads and trade places twice along the row, so their capacitances to any one net differ by at most 0.06 fF. The supply ring has vss on metal1 over a substrate tap and vdd on metal3, 4.5 µm wide all round, and its metal2 track is left empty, because a wire there picks up about 1 fF per µm. Every current path is sized to a third of the technology LEF's average limit for its worst current at 125 C, with via arrays at each change of layer, and the design notes give the table. The densest metal carries 88 % of that derated limit. An extraction with wire resistance, run outside CI at ss_hot on commit c027599, takes 1.7 % of the bandwidth and 0.04 dB of the transimpedance and adds 1.08 % to the input noise to 100 MHz.

The wiring capacitance of each port, summed over its capacitances to ground and to other nets, is given below, from the extracted netlist of the same run.

| Port | inp / inn | fbp / fbn | d1p / d1n | g2p / g2n | outp / outn | tail1 | ptail |
|---|---|---|---|---|---|---|---|
| Wiring (fF) | 56.1 / 56.1 | 4.5 / 4.6 | 104.6 / 104.6 | 26.8 / 27.2 | 52.2 / 51.9 | 170.8 | 32.3 |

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
| VOCM_V | V | output common mode, the level that the operating point of the trimmed circuit measured at that corner |
| IN_A | A/√Hz | white input current noise, one-sided |
| EN_V | V/√Hz | input-referred voltage noise density of stage 1, chiefly of the input pair, which acts at the input through CIN_F, so the noise current that it adds rises in proportion to frequency |
| CIN_F | F | capacitance at the input through which EN_V acts, set to the photodiode's 1 pF, with the pair's own share of the input capacitance carried in the fitted EN_V |
| EO2_V | V/√Hz | stage-2 noise at the differential output below the stage-2 pole |
| STEP_PS | ps | fixed time step, 10 by default |
| NOISE | | 1 adds the noise sources (default), 0 leaves them out |
| SEED | | seed of the noise draws, 1 by default |

The fitted parameters have no defaults. A testbench that leaves any of them unset stops at time 0 with `$fatal`, which names the parameter. The model carries the differential path only. It responds to inp − inn, so equal currents on both inputs give no output and its common-mode rejection is infinite. The rejection of the circuit is given by the row `cmrr`.

The parameters of one corner are made by the model bench, which `make model` runs through `signoff sim` at a process, supply and temperature.

```
make model CORNER=ss VDD=1.62 TEMP=125
```

The bench trims the circuit as production does, simulates its blocks at that corner (the transfers from inp to d1, g2 and the output, `.noise` at g2 and at the output, and a large-signal sweep of stage 2), and fits them to the pole forms above. The stage-1 poles are fitted down to 10 dB below midband, the stage-2 pole up to 2 GHz, and the input noise as a white part plus an f² part between 10 MHz and 1 GHz with CIN_F at the photodiode's 1 pF. It writes the macro `BUNTA_PARAMS` into `bunta_params.svh` in its run folder, together with `model_figures.txt`, then runs the model and its testbench in Icarus and compares the model with the transistors' own AC, noise and PRBS7 records on the same netlist. The bench refuses an ngspice log that shows the transient fall-back of a failed operating point, or any error. `make model` copies both files into `build/model/CORNER/`. A testbench includes the file and instantiates the model with the macro, as below.

```
`include "bunta_params.svh"
bunta #(`BUNTA_PARAMS) dut (.inp(light), .inn(dark), .outp(outp), .outn(outn));
```

The testbench is compiled with Icarus Verilog, with `-I` naming the folder that holds `bunta_params.svh` and with `model/section.sv`, the package of the filter step, ahead of the model, as below.

```
iverilog -g2012 -I build/model/ss -o build/bunta_tb.vvp model/section.sv model/bunta_tb.sv model/bunta.sv
vvp -n build/bunta_tb.vvp
```

The model's bandwidth must agree with the transistors' within 10 % at every corner, by the specification's row `model_bandwidth`, which the extracted configuration holds against the extracted core and the schematic configuration against the schematic. That figure comes from the same AC sweep as the fitted stage transfers, so it shows how closely the fit follows its own data. A slip in a cell moves the model and the transistors together, so the model's own bandwidth, transimpedance and noise are also held at the specification's limits by project rows (`model_own_bandwidth` ≥ 100 MHz, `model_own_transimpedance` ≥ 72 dBΩ, `model_own_noise` ≤ 80 nA), and its filtered noise must agree with the transistors' within 10 % (`model_noise_agreement`).

Each parameter is fitted at each corner to a table that the model bench takes on the trimmed circuit at that corner. ZT1_OHM, F1_HZ and Q1 come from the two-pole fit to the transfer from inp to g2, with ZT1 divided by AF, and AF is the ratio of the g2 and d1 transfers at 1 MHz. A2 and F2_HZ come from the one-pole fit to the transfer from g2 to the output. VCLIP_V is the smaller peak of the stage-2 clipping sweep, and VOCM_V the output common mode of the deck's operating point. IN_A and EN_V come from the fit to the g2 noise referred to the input between 10 MHz and 1 GHz, with CIN_F fixed at 1 pF, and EO2_V is the median over that band of the output noise left once the g2 noise carried through stage 2 is removed. The rows `model_bandwidth` and `model_noise_agreement` therefore compare the model with the very AC sweep and noise table that it was fitted to, so they show how well the fit follows its data and are no independent check. The transistors' σ of the tables below, filtered and whole-band, integrates that output-noise table itself.

The model is also compared with the transistors where it was not fitted. The prbs bench's 2 µA and 8 µA PRBS7 records at 150 Mb/s, with 0.5 ns edges, are run through a transient of the trimmed circuit and through the model with its noise off, since ngspice's devices are silent in transient. On both, the bits are decided at the bit centre moved by the delay of the first rising edge, and the eye is the lowest one less the highest zero. The project row `model_eye_agreement` holds the worse of the two errors within 10 %.

The model's figures at each corner are given below, from `make test` at commit e74f321, signoff run of signoff/bunta.toml.

| Corner | Model bandwidth (MHz) | Transistors (MHz) | Error (%) | Model Zt (dBΩ) | Model noise to 100 MHz (nA) | Filtered σ, model / transistors (nA) | Whole-band σ, model / transistors (nA) | Eye error (%) | Sensitivity (dBm) | Whole-band sensitivity (dBm) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 127.7 | 127.1 | 0.46 | 78.93 | 39.3 | 38.8 / 38.8 | 88.5 / 94.8 | 1.57 | −28.18 | −24.60 |
| ss_cold | 120.2 | 119.4 | 0.66 | 81.69 | 32.8 | 32.0 / 32.0 | 67.7 / 71.4 | 1.48 | −29.02 | −25.77 |
| ss_hot | 118.3 | 117.6 | 0.59 | 79.35 | 42.3 | 41.4 / 41.1 | 87.6 / 93.4 | 2.09 | −27.90 | −24.65 |
| ff_cold | 141.2 | 140.6 | 0.46 | 78.42 | 37.2 | 37.2 / 37.5 | 91.5 / 98.1 | 1.14 | −28.36 | −24.46 |
| ff_hot | 144.0 | 143.7 | 0.20 | 76.21 | 47.7 | 48.1 / 48.0 | 119.2 / 130.3 | 1.81 | −27.25 | −23.31 |

The transistors' bandwidth in this table is the model bench's own whole-circuit AC on the same netlist, measured 3 dB down as the ac bench does, so it equals the bandwidth row of section 3.2, and the model's bandwidth is taken the same way from its impulse response. The same figures from the schematic, at the five locked corners and the twelve crossings, are given below, from `make test` at commit e74f321, signoff run of signoff/bunta_schematic.toml.

| Corner | Model bandwidth (MHz) | Transistors (MHz) | Error (%) | Model Zt (dBΩ) | Model noise to 100 MHz (nA) | Filtered σ, model / transistors (nA) | Whole-band σ, model / transistors (nA) | Eye error (%) | Sensitivity (dBm) | Whole-band sensitivity (dBm) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 126.7 | 126.1 | 0.46 | 78.93 | 39.3 | 38.8 / 38.8 | 88.4 / 94.5 | 1.55 | −28.18 | −24.61 |
| ss_cold | 119.2 | 118.4 | 0.65 | 81.68 | 32.8 | 31.9 / 32.0 | 67.6 / 71.1 | 1.44 | −29.03 | −25.77 |
| ss_hot | 117.2 | 116.6 | 0.45 | 79.34 | 42.4 | 41.4 / 41.1 | 87.4 / 93.1 | 2.04 | −27.91 | −24.66 |
| ff_cold | 140.1 | 139.6 | 0.37 | 78.42 | 37.3 | 37.2 / 37.5 | 91.4 / 97.8 | 1.10 | −28.36 | −24.46 |
| ff_hot | 142.8 | 142.5 | 0.20 | 76.21 | 47.8 | 48.1 / 48.0 | 119.1 / 130.0 | 1.80 | −27.25 | −23.31 |
| ss_lowpoly_1v62_cold | 124.0 | 123.4 | 0.46 | 78.09 | 38.7 | 38.0 / 38.2 | 92.1 / 98.9 | 1.11 | −28.28 | −24.43 |
| ss_lowpoly_1v62_hot | 129.5 | 129.0 | 0.33 | 76.06 | 49.3 | 48.9 / 48.7 | 119.0 / 129.7 | 1.80 | −27.18 | −23.32 |
| ss_lowpoly_1v98_cold | 131.5 | 130.9 | 0.44 | 78.96 | 37.8 | 37.4 / 37.7 | 90.8 / 97.1 | 0.97 | −28.34 | −24.49 |
| ss_lowpoly_1v98_hot | 135.7 | 135.3 | 0.31 | 76.78 | 48.3 | 48.2 / 48.1 | 117.7 / 127.9 | 1.64 | −27.24 | −23.36 |
| ss_1v98_cold | 126.9 | 126.1 | 0.60 | 82.53 | 32.1 | 31.6 / 31.6 | 67.0 / 70.3 | 1.30 | −29.08 | −25.81 |
| ss_1v98_hot | 122.3 | 121.8 | 0.40 | 80.15 | 41.6 | 40.9 / 40.6 | 86.3 / 91.8 | 1.82 | −27.96 | −24.71 |
| ff_highpoly_1v62_cold | 114.7 | 114.1 | 0.49 | 80.88 | 32.9 | 31.8 / 31.8 | 67.7 / 71.5 | 1.58 | −29.04 | −25.77 |
| ff_highpoly_1v62_hot | 113.9 | 113.5 | 0.42 | 77.96 | 42.7 | 41.4 / 41.0 | 89.7 / 96.4 | 2.45 | −27.91 | −24.54 |
| ff_highpoly_1v98_cold | 122.1 | 121.6 | 0.43 | 81.83 | 32.2 | 31.4 / 31.5 | 66.7 / 70.2 | 1.40 | −29.10 | −25.83 |
| ff_highpoly_1v98_hot | 118.6 | 118.2 | 0.35 | 79.48 | 41.8 | 40.8 / 40.5 | 86.8 / 92.6 | 1.95 | −27.97 | −24.69 |
| ff_1v62_cold | 132.1 | 131.6 | 0.39 | 77.48 | 38.1 | 37.8 / 38.0 | 92.9 / 99.9 | 1.28 | −28.30 | −24.39 |
| ff_1v62_hot | 136.8 | 136.5 | 0.24 | 74.89 | 48.7 | 48.7 / 48.6 | 122.3 / 134.6 | 2.08 | −27.19 | −23.20 |

The fitted parameters on the extracted core are given below, from the same run. The noise densities are one-sided, IN and EN at the input and EO2 at the output below the stage-2 pole.

| Corner | ZT1 (Ω) | F1 (MHz) | Q1 | AF | A2 | F2 (MHz) | VCLIP (V) | VOCM (V) | IN (pA/√Hz) | EN (nV/√Hz) | EO2 (nV/√Hz) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 2954 | 377.7 | 0.315 | 0.878 | 3.408 | 717 | 0.866 | 0.4459 | 3.53 | 3.50 | 9.64 |
| ss_cold | 3290 | 343.2 | 0.325 | 0.873 | 4.228 | 637 | 0.861 | 0.4419 | 2.97 | 3.08 | 9.09 |
| ss_hot | 3635 | 325.0 | 0.339 | 0.863 | 2.959 | 558 | 0.839 | 0.4472 | 3.69 | 4.19 | 11.94 |
| ff_cold | 2413 | 442.2 | 0.298 | 0.889 | 3.886 | 936 | 0.846 | 0.4427 | 3.42 | 2.90 | 7.94 |
| ff_hot | 2699 | 432.2 | 0.312 | 0.877 | 2.732 | 801 | 0.866 | 0.4496 | 4.23 | 3.81 | 10.44 |

## 8 Sensitivity and eye

The sensitivity is taken as optical receivers are measured, through the fourth-order Bessel-Thomson reference receiver with its −3 dB point at 112.5 MHz, 0.75 times the bit rate, applied to signal and noise alike. σ is the rms output noise after that filter divided by the filtered midband transimpedance. The average optical power at the sensitivity is

Pavg = Q·σ·(r + 1) / (R·(r − 1))

with Q = 7.03 for a bit error ratio of 10⁻¹², an extinction ratio r = 10^0.6 (6 dB) and a responsivity R = 0.3 A/W. The stretch row `sensitivity` of the specification asks for at most −27 dBm, estimated from the model's noise. The whole-band sensitivity, from the output noise with no filtering, is printed beside it as the bound for a decision circuit with no filter of its own.

The sensitivity at every corner is given in the tables of section 7. On the extracted core it runs from −29.02 dBm (ss_cold) to −27.25 dBm (ff_hot), and on the schematic it is −27.18 dBm at worst (ss_lowpoly_1v62_hot), so the stretch row is met at every corner of both configurations. It was missed at ff_hot and three crossings with the first feedback resistors of 3.2 kΩ, and the resistors were lengthened to 3.6 kΩ for it, which cost about 11 % of bandwidth. The whole-band sensitivity, with no filter, is −25.77 to −23.31 dBm on the extracted core.

`make eye` runs PRBS7 records of 10⁵ bits at 150 Mb/s through the model and the same reference filter, with seeded Gaussian noise of the fitted densities. It runs the model bench at all seventeen corners and records tt, the locked corner of the worst sensitivity and the crossing of the worst sensitivity, each at the sensitivity level, 3 dB above it, and at the levels of a secant search for the level at which the measured Q reaches 7.03. It scans the sampling phase for the largest measured Q. The record, with the measured Q against its estimate, the eye height and width and the bit errors, is kept in `doc/eye_record.md`, and the eye is drawn into `doc/eye.png`. A record of 10⁵ bits can show a bit error ratio down to about 1e-5, so the 1e-12 of the sensitivity is not counted but inferred from the measured Q, and it holds only as far as the spread at the decision is Gaussian. The record refuses a drawing of the core older than `layout/` and names the commit of the drawing it extracted.

The estimated Q is the OMA over twice the filtered σ of the model bench, and the measured Q is (mean1 − mean0)/(σ1 + σ0) at the best sampling phase, where σ1 and σ0 hold the intersymbol interference of the model and the filter as well as the noise. The estimate leaves that interference out, so the level at which the measured Q reaches 7.03 lies a little above the sensitivity of the σ estimate. That difference is the loss of the estimate, given below from the record of `make eye` on the circuit and model of commit 7a4bd28 (the circuit and the model are unchanged since).

| Corner | Circuit | Sensitivity, σ estimate (dBm) | Level for a measured Q of 7.03 (dBm) | Loss (dB) |
|---|---|---|---|---|
| tt | drawn core | −28.18 | −28.01 | 0.17 |
| ff_hot, the locked corner of the worst sensitivity | drawn core | −27.25 | −27.17 | 0.09 |
| ss_lowpoly_1v62_hot, the crossing of the worst sensitivity | schematic | −27.18 | −27.01 | 0.17 |

With its loss, the worst crossing reaches a measured Q of 7.03 at −27.01 dBm, 0.01 dB inside the stretch limit, and the locked corners keep 0.17 dB or more. No record had a bit error.

## 9 Verification

Three configurations of the sign-off command judge BUNTA, as listed below.

| Configuration | Kind | Cells | Judges |
|---|---|---|---|
| signoff/bunta.toml | models | five leaf cells, the core by its extraction | every locked row and the project rows that read no device by name, on the extracted core, and seven planted faults |
| signoff/bunta_schematic.toml | models | five leaf cells from their schematics | every locked row and project row on the schematic, the figures of named devices, and every row at the twelve crossings |
| signoff/bunta_core.toml | analog | bunta_core alone, by its layout | DRC, LVS, extraction, the bandwidth row and the wiring symmetry on the extracted core, and one planted fault |

Each bench is a plain ngspice deck in `benches/`, except the model bench, which is one Tcl command. Every bench first repeats the production trim, prints the codes, the trim temperature and the run supply, and then restores the corner with ibtest tied to vss. No deck that signoff/bunta.toml runs reads a device by name. The benches and the rows that they serve are listed below.

| Bench | Measures | Rows |
|---|---|---|
| ac | AC from 1 MHz to 3 GHz into inp, output level | bandwidth, transimpedance, ocm, ocm_mismatch |
| tempco | bandwidth at eight temperatures from −40 to 125 C, slope at 50 C of every code | bandwidth_ratio, bandwidth_ratio_typical, bandwidth_ratio_crossings |
| noise | `.noise` referred by abs(Zt(f)), 10 kHz to 100 MHz | noise |
| loop | Tian loop gain with matched probes in both RF paths, and of the CMFB loop | phase_margin_feedback, phase_margin_cmfb |
| startup | vdd and codes ramped from 0 V over 1 µs and 1 ms, judged through labelled nets | startup |
| cmrr | 10 MHz from the substrate node through both photodiodes, with the dummy photodiode equal, 1 % above and 1 % below | cmrr, cmrr_dummy_high, cmrr_dummy_low, cmrr_corners |
| supply | mean supply current over the last 1 µs of a 12 µs power-up from 0 V, refused unless the circuit has reached its running levels | supply_current |
| powerdown | power-up, pd asserted and released, supply current and outputs with pd high, wake-up judged through labelled nets | pd_supply_current, pd_supply_current_typical, wake_up, pd_output_level |
| prbs | 2 µA and 8 µA PRBS7 records at 150 Mb/s, decided at the bit centre | function_typical, function |
| bias_loop | return ratios of the three bias loops | pm_bias_vgs, pm_bias_ref, cgm_loop_gain |
| model | block simulations, fit, Icarus runs, comparison with the transistors | model_bandwidth, sensitivity, model_own_bandwidth, model_own_bandwidth_typical, model_own_transimpedance, model_own_noise, model_noise_agreement, model_eye_agreement |
| symmetry | capacitance of each side of the core's matched net pairs, core alone | wiring_symmetry |
| tail_trim | tail current after trim, schematic only | tail_current, tail_current_mismatch, replica_tracking |
| startup_devices | start-up device currents after the ramps, schematic only | startup_device |
| block_tail | tail over replica at every magnitude code, schematic only | replica_tracking_codes |
| headroom | VDS − VDSAT of the squeezed devices, schematic only | the eleven headroom rows of section 3.5 |

The photodiodes are bench models of 1 pF each to a substrate node, with the signal current out of inp only and 0.5 ns edges. Both configurations of kind models run every row at the five locked corners, or at the corners that a row names, and the schematic configuration adds the twelve crossings. The mismatch rows run 30 fixed-seed samples at tt. Each block's shortest bench was also run once outside CI at all seventeen corners, at commit 36a18eb, and no block stopped working or missed there. The bias, CMFB and tail cells have changed since, and that run was not repeated.

Nine faults are planted as patches that the sign-off command applies to a copy of the project. Each patch says in its first lines that it is a deliberate test bug. A fault reruns its row one run after another, so each is aimed at a row with few runs. They are listed below with their results in `make test` at commit e74f321.

| Fault | Configuration | Slip | Row or test that catches it | Result |
|---|---|---|---|---|
| dead_startup | bunta | the constant-gm cell's start-up device never turns on | `startup` | caught at tt, ss_cold, ss_hot and ff_cold, no settling within the 1020 µs run at tt |
| dead_vgs_startup | bunta | the VSG/R cell's start-up device never turns on | `wake_up` | caught at tt, ss_cold and ff_cold, no settling within the 39 µs run |
| unmirrored_inn | bunta | inn and fbn routed the long way through the empty metal2 track of the supply ring | `cmrr_corners` on the extracted core | caught, 23.4 to 24.8 dB over the five corners |
| long_feedback | bunta | every feedback segment drawn twice as long in the layout and the schematic, so RF doubles | `model_own_bandwidth_typical` | caught, model bandwidth 67.9 MHz at tt |
| trim_window_doubled | bunta | the in-deck trim's refusal window four times as wide | tcltest trim-6.3 to trim-6.8 | caught, the refusal cases fail |
| eye_q_factor | bunta | the factor of 2 left out of the eye record's Q estimate | tests/eye.test | caught |
| eye_zero_threshold | bunta | the zeros' error count of the eye testbench against a threshold of the wrong sign | tests/eye.test | caught |
| inn_dummies_on_strap | bunta_core | the two dummy units at the inn end of the input pair tied to the inn strap instead of the substrate ring | `wiring_symmetry` | caught, 24.5 to 31.8 fF over the five corners |

Without its start-up device the constant-gm cell still starts at ff_hot, in 2.71 µs, and the VSG/R cell restarts from leakage at ss_hot and ff_hot after a release, so those corners alone do not catch the two start-up faults. The faulty cores of unmirrored_inn and inn_dummies_on_strap passed DRC and LVS when signoff/bunta_core.toml was run on patched copies outside CI, at commit c027599, so only extraction sees them.

The Tcl measurement, trim, model and eye code has 184 tcltest cases in seven files in `tests/`, with its inputs in `tests/cases/`. The cases include the in-deck trim on stand-in dies at both ends of its refusal window and with readings that fall with the code, the eye testbench with its noise off and with one known noise density, the decks' −3 dB include run in ngspice on known single-pole, two-pole, notched and peaked responses, the capacitance measure of the symmetry bench on known capacitors, code picks with unequal inputs in both orders, the eye comparison of the model, an operating point that falls back to a transient one, and missing or garbled ngspice results, which must fail.

The model has a self-checking testbench, `model/bunta_tb.sv`, which the model bench runs at every corner on that corner's parameters. A step of photocurrent must give the model's transimpedance within 1 %, light on inp must raise outp, and any output that is not finite fails. `make model-test` runs it, and the reference receiver's own testbench, on a hand-written parameter set, and a model compiled with no parameters must stop with `$fatal`.

`.ci/run` installs the Debian packages that it needs and checks for the tools, then runs `make test`, which draws the core and runs the tcltest cases, the model's testbenches and `signoff run` on every configuration in `signoff/`, all side by side, and prints `signoff/pending` at the end. In `make test` at commit e74f321, run by `.ci/run` on a clean clone with an empty HOME, all 186 tcltest cases passed, both model testbenches passed, all three configurations ended SIGNOFF PASS with the nine faults caught, and the run took 1080 s. The same run on a clean clone of commit 3f20d34, which holds the circuits, benches and code of e74f321 with this datasheet's figures written in, gave the same figures and took 511 s (8.5 minutes) on an idle 8-core machine. Only SIGNOFF PASS is signed off, and a row once met fails CI when it is missed. signoff/pending lists the four cells that are not drawn yet, and no row.
