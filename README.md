<!--
  ----------------------------------------------------------------------
  README.md  BUNTA transimpedance amplifier, overview and results
  ----------------------------------------------------------------------
-->

# BUNTA

BUNTA is a fully differential 150 Mb/s transimpedance amplifier hard macro on SKY130 at 1.8 V. It reads the large integrated 850 nm photodiode of an automotive optical receiver and drives an on-chip limiting amplifier. An nfet_01v8 input pair with res_high_po loads and shunt-feedback resistors sets its own input common mode, source followers shift the drains down into a pMOS second stage, and a common-mode loop holds the output at 0.45 V from a bandgap reference. A dummy photodiode on the second input turns substrate crosstalk into common mode.

The input-pair tail current has a trimmed temperature slope. A bias generator mixes a rising constant-gm current and a falling VSG/R current with a signed weight set by a 3-bit slope code, and a 3-bit magnitude code sets the total, so that the bandwidth has zero slope against temperature at 50 C.

## 1 Block diagram

The signal path and the bias are shown below.

```
            RF                                         RL to vss
  inp ─┬───/\/\───┐          ┌── SF ── g2p ──┐ M2a ──── outn ──►
   PD ═╡    M1a   d1p ───────┘               │
       └──┤├──────┤                           ├─ s2 ── M7 (tail2) ◄── CMFB ◄── VOCM
  inn ─┬───/\/\───┤          ┌── SF ── g2n ──┘ M2b ──── outp ──►
 dummy═╡    M1b   d1n ───────┘
       └──┤├──────┘  RD to vdd
              tail1
                │               constant-gm (rising) ──┐ start-up
          magnitude DAC ◄── signed slope mix ◄─────────┤
             │ (mag2..0)      (slope2..0)   VSG/R (falling) ┘ start-up
           ibtest (replica, 1/32)
```

Each leaf cell is one hand-written SPICE subcircuit in `spice/`, and `spice/bunta.spice` joins them. The cells are listed below.

| Cell | Contents |
|---|---|
| bunta_core | input pair M1a/b, RDa/b, RFa/b, stage-2 pair M2a/b, RLa/b, stage-2 tail M7 |
| bunta_follower | two nfet followers and their sinks |
| bunta_cmfb | output sense, error amplifier, MIM compensation, stage-2 tail drive |
| bunta_bias | constant-gm and VSG/R cells with their start-ups, signed slope mix, VOCM bandgap with its start-up |
| bunta_tail | magnitude DAC for tail1 (4 to 11 units) and its cascoded 1/32 replica on ibtest |

## 2 Pins

The pins of `bunta` are given in the next table.

| Pin | Direction | Function |
|---|---|---|
| inp | input | signal photodiode cathode, photocurrent flows out of the pin |
| inn | input | dummy photodiode cathode |
| outp, outn | output | differential output, common mode 0.45 V ± 10 %, light on inp raises outp |
| mag2..0 | static input | magnitude code, reset value 3 |
| slope2..0 | static input | slope code, reset value 4 |
| ibtest | output | 1/32 replica of the tail current, sunk from a tester held at 0.9 V |
| vdd, vss | supply | 1.62 to 1.98 V, ground and substrate |

## 3 Results

Every figure below comes from the CI run of `.ci/run` on a clean clone of commit f37fc2e, on 2026-12-23, which ran `signoff run` on signoff/bunta.toml, signoff/bunta_core.toml and signoff/bunta_schematic.toml and ended SIGNOFF PASS on all three. Each bench repeats the production trim at 27 C and 1.80 V before it restores the corner. Section 3.6 gives the figures of the real-number model, and doc/datasheet.md gives them all.

### 3.1 Locked corners

The table gives each figure as schematic / extracted core. The schematic figures come from signoff/bunta_schematic.toml, where every cell is simulated from its schematic with estimated wire loads. The extracted figures come from signoff/bunta.toml, where the drawn core is extracted (capacitance only) and the other four cells are simulated from their schematics with the estimated routes between the cells. The saturation margins are taken on the schematic only, because they probe devices by name.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| Bandwidth (MHz) | ≥ 100 | 141.3 / 142.3 | 132.6 / 133.6 | 130.6 / 131.6 | 156.4 / 157.4 | 159.6 / 160.7 |
| Transimpedance (dBΩ) | ≥ 72 | 77.68 / 77.68 | 80.48 / 80.48 | 77.99 / 78.00 | 77.20 / 77.20 | 74.92 / 74.92 |
| Bandwidth ratio, −40 to 125 C | ≤ 1.35 | 1.021 / 1.021 | 1.031 / 1.031 |  | 1.026 / 1.027 |  |
| Noise to 100 MHz (nA rms) | ≤ 80 | 44.3 / 44.3 | 36.8 / 36.7 | 47.5 / 47.4 | 42.2 / 42.2 | 53.9 / 53.9 |
| Phase margin, feedback loop (deg) | ≥ 50 | 98.9 / 98.3 | 98.0 / 97.4 | 96.7 / 96.1 | 100.6 / 100.1 | 98.5 / 97.9 |
| Phase margin, CMFB loop (deg) | ≥ 50 | 71.1 / 71.1 | 74.4 / 74.5 | 73.9 / 73.9 | 68.0 / 68.0 | 68.9 / 68.8 |
| Start-up settling (µs) | ≤ 10 | 1.53 / 1.53 | 2.22 / 2.21 | 2.50 / 2.50 | 1.37 / 1.37 | 1.62 / 1.62 |
| Supply current (mA) | ≤ 8 | 4.25 / 4.25 |  |  |  |  |
| PRBS7 bit errors | 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 |
| Output common mode error (%) | ±10 | −0.32 / −0.32 | −1.32 / −1.33 | +0.11 / +0.10 | −1.11 / −1.11 | +1.44 / +1.45 |
| Tail current error after trim (%) | ±18.8 | −2.41 / −2.41 | +6.36 / +6.34 | +6.36 / +6.34 | +5.99 / +6.01 | +5.99 / +6.01 |
| Replica tracking error (%) | ±1 | −0.08 / −0.08 | +0.12 / +0.12 | +0.12 / +0.12 | −0.21 / −0.21 | −0.21 / −0.21 |
| Worst replica error over the codes (%) | ≤ 1 | 0.44 / 0.44 | 0.76 / 0.76 | 0.60 / 0.60 | 0.49 / 0.49 | 0.62 / 0.62 |
| Start-up device current (%) | ≤ 1 | 1.5e−06 / 1.5e−06 | 2.5e−09 / 2.5e−09 | 1.9e−04 / 1.9e−04 | 8.4e−09 / 8.4e−09 | 4.0e−04 / 4.0e−04 |
| Phase margin, VSG/R cell (deg) | ≥ 50 | 83.0 / 83.0 | 83.9 / 83.9 | 85.6 / 85.6 | 80.6 / 80.6 | 90.6 / 90.6 |
| Phase margin, VOCM bandgap (deg) | ≥ 50 | 67.8 / 67.8 | 65.2 / 65.2 | 72.0 / 72.0 | 64.4 / 64.4 | 71.0 / 71.0 |
| Constant-gm loop gain, peak | ≤ 0.9 | 0.643 / 0.643 | 0.600 / 0.600 | 0.655 / 0.655 | 0.628 / 0.628 | 0.702 / 0.702 |
| Smallest saturation margin of six devices, schematic (V) | ≥ 0.05 | 0.289 | 0.198 | 0.179 | 0.312 | 0.102 |
| Magnitude code after trim | | 2 | 4 | 4 | 1 | 1 |
| Slope code after trim | | 4 | 4 | 4 | 4 | 4 |

The bandwidth ratio is judged at one corner of each process and supply, since the bench sweeps −40 to 125 C itself. The stretch row for the bandwidth ratio at tt (≤ 1.15) is met with 1.021. The supply current is bound at tt only.

### 3.2 Crossings

The schematic configuration also runs every row at twelve crossings of MOS corner, poly corner, supply and temperature. A crossing's name gives the process, the poly corner where it differs from the locked one (ss runs with high poly and ff with low poly), the supply and the temperature. Every row held at every crossing, as listed below. The codes are the magnitude and slope codes after trim, and the bandwidth ratio is taken at the cold corner of each die and supply.

| Crossing | Bandwidth (MHz) | Zt (dBΩ) | Noise (nA) | PM feedback (deg) | PM CMFB (deg) | Start-up (µs) | OCM (%) | Tail (%) | Smallest margin (V) | Bias loop PM (deg) | Errors | Bandwidth ratio | Codes |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_lowpoly_1v62_cold | 138.9 | 76.87 | 44.1 | 104.1 | 70.6 | 1.87 | −1.33 | −7.43 | 0.090 | 64.2 | 0 | 1.050 | 0/4 |
| ss_lowpoly_1v62_hot | 145.1 | 74.73 | 55.8 | 100.9 | 67.7 | 1.97 | +0.35 | −7.43 | 0.228 | 70.9 | 0 |  | 0/4 |
| ss_lowpoly_1v98_cold | 147.2 | 77.76 | 43.0 | 102.6 | 68.2 | 1.44 | −1.18 | −7.43 | 0.170 | 64.3 | 0 | 1.037 | 0/4 |
| ss_lowpoly_1v98_hot | 152.0 | 75.50 | 54.7 | 99.9 | 66.4 | 1.68 | +0.58 | −7.43 | 0.237 | 70.9 | 0 |  | 0/4 |
| ss_1v98_cold | 141.0 | 81.34 | 35.9 | 96.8 | 73.2 | 1.58 | −1.18 | +6.36 | 0.293 | 65.3 | 0 | 1.040 | 4/4 |
| ss_1v98_hot | 136.1 | 78.89 | 46.6 | 96.0 | 73.1 | 2.30 | +0.29 | +6.36 | 0.238 | 72.0 | 0 |  | 4/4 |
| ff_highpoly_1v62_cold | 127.7 | 79.65 | 36.9 | 98.5 | 74.2 | 1.77 | −1.26 | −1.26 | 0.304 | 65.4 | 0 | 1.020 | 4/4 |
| ff_highpoly_1v62_hot | 127.2 | 76.30 | 47.8 | 97.2 | 75.6 | 2.40 | +0.54 | −1.26 | 0.094 | 72.1 | 0 |  | 4/4 |
| ff_highpoly_1v98_cold | 135.8 | 80.62 | 36.0 | 97.3 | 73.1 | 1.51 | −1.11 | −1.26 | 0.313 | 65.4 | 0 | 1.034 | 4/4 |
| ff_highpoly_1v98_hot | 131.9 | 78.21 | 46.7 | 96.4 | 74.9 | 2.25 | +0.85 | −1.26 | 0.103 | 72.1 | 0 |  | 4/4 |
| ff_1v62_cold | 147.6 | 76.24 | 43.3 | 102.0 | 69.4 | 1.60 | −1.25 | +5.99 | 0.245 | 64.3 | 0 | 1.041 | 1/4 |
| ff_1v62_hot | 153.3 | 73.23 | 55.1 | 99.4 | 69.9 | 1.83 | +1.08 | +5.99 | 0.093 | 71.0 | 0 |  | 1/4 |

### 3.3 Mismatch

The fixed-seed runs of 30 samples at tt gave the figures below.

| Figure | Schematic | Extracted core | Limit |
|---|---|---|---|
| CMRR at 10 MHz, worst (dB) | 40.88 | 39.14 | ≥ 30 |
| Output common mode error (%) | −3.10 to +3.90 | −5.74 to +5.46 | ±10 |
| Tail current error after trim (%) | −7.38 to +7.55 | −9.61 to +9.04 | ±18.8 |
| Differential output offset, no light (mV) | −11.2 to +17.3 | −19.4 to +14.1 | none |

### 3.4 Drawn core

The core (input pair, drain loads, feedback resistors, stage 2) is drawn by `layout/core.tcl` in Magic, with common-centroid pairs and mirror-image input and drain wires. signoff/bunta_core.toml ends SIGNOFF PASS on it, with the figures below.

| Figure | Value |
|---|---|
| Area | 6221 µm² |
| Extracted wiring | 632 fF |
| DRC (KLayout and Magic) | no violation |
| LVS | 13 devices and 14 ports match |
| Bandwidth on the extracted core | 131.6 to 160.7 MHz over the five corners |

The core is rendered below.

![Drawn core](doc/layout_core.png)

### 3.5 Planted faults

The three planted faults of signoff/bunta.toml were caught in the same run. A dead constant-gm start-up device (tests/faults/dead_startup.patch) pushed the start-up past 10 µs at four of the five corners (1020 µs at tt). The inn and fbn routes drawn unmirrored through the supply ring (tests/faults/unmirrored_inn.patch), about 300 fF more than inp, took the extracted CMRR to 24.1 to 24.6 dB over all 30 samples. The faulty core passed DRC and LVS when signoff/bunta_core.toml was run on a patched copy outside CI. Feedback segments drawn twice as long in the layout and the schematic (tests/faults/long_feedback.patch) took the model's own bandwidth to 71.7 to 86.8 MHz over the five corners, against the 100 MHz of the row model_own_bandwidth. That faulty core also passed DRC and LVS in a run of signoff/bunta_core.toml on a patched copy outside CI.

### 3.6 Real-number model

The model bench trims the circuit, simulates its blocks at the corner, fits `model/bunta.sv` to them and runs it in Icarus Verilog. Its figures on the extracted core are given below. The transistors' bandwidth is the bench's own whole-circuit AC on the same netlist, measured 3 dB down as the ac bench does, and the model's is taken 3 dB down from its impulse response. σ is the input-referred noise after the fourth-order Bessel-Thomson reference receiver at 112.5 MHz, and the sensitivity is 7.03·σ·(r + 1)/(0.3 A/W·(r − 1)) at an extinction ratio r of 6 dB.

| Figure | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| Model bandwidth (MHz) | ≥ 100 | 142.9 | 134.5 | 132.2 | 158.1 | 161.0 |
| Transistors' bandwidth, same bench (MHz) | | 142.3 | 133.6 | 131.6 | 157.4 | 160.7 |
| Model bandwidth error (%) | ≤ 10 | 0.47 | 0.68 | 0.46 | 0.48 | 0.19 |
| Model transimpedance (dBΩ) | ≥ 72 | 77.77 | 80.54 | 78.11 | 77.26 | 75.04 |
| Model noise to 100 MHz (nA rms) | ≤ 80 | 43.3 | 35.9 | 46.6 | 41.1 | 53.0 |
| Filtered σ, model / transistors (nA) | within 10 % | 43.7 / 43.7 | 35.8 / 35.8 | 46.5 / 46.3 | 41.8 / 42.2 | 54.2 / 54.2 |
| Sensitivity (dBm) | ≤ −27, stretch | −27.67 | −28.54 | −27.39 | −27.86 | −26.73 |
| Whole-band sensitivity, no filter (dBm) | | −24.01 | −25.19 | −24.07 | −23.86 | −22.72 |

The model_bandwidth row of the specification holds at every corner of both configurations, with a largest error of 0.68 % on the extracted core and 0.66 % on the schematic. The sensitivity stretch row is missed at ff_hot (−26.73 dBm) and, in the schematic configuration, at three crossings that are fast or low-poly and hot, down to −26.64 dBm at ss_lowpoly_1v62_hot. It gates nothing and stays printed as unmet. doc/design_notes.md section 2.37 gives the reason.

`make eye` ran PRBS7 records of 10⁵ bits through the model and the reference receiver at tt and at ff_hot, the corner of worst sensitivity, on the model of commit 3793938 (doc/eye_record.md). At the sensitivity level the measured Q was 6.89 at tt and 6.98 at ff_hot against the estimate of 7.03, with no bit error. The eye at tt is shown below.

![Eye of the model at tt](doc/eye.png)

### 3.7 Pending

Nothing is pending. signoff/pending is empty.

## 4 Use

`make sim` draws the core and runs the ac, noise, loop and step benches through `signoff sim` at one process, supply and temperature, with the core extracted.

```
make sim CORNER=ss VDD=1.62 TEMP=125
```

`make layout` draws the core into build/gds and runs `signoff run signoff/bunta_core.toml` (DRC, LVS, extraction and its bandwidth row). `make pex CORNER=...` extracts the core and runs the ac, noise, loop and cmrr benches on the extracted core. `make draw` draws without sign-off, and `make layout-png` renders doc/layout_core.png.

`make test` runs the tcltest cases in `tests/` and then `signoff run` on every configuration in `signoff/`.

```
make test
```

`make model` runs the model bench through `signoff sim` at one process, supply and temperature, with the core extracted. The bench trims the circuit, simulates its blocks, fits the real-number model `model/bunta.sv` to them, runs the model and its self-checking testbench in Icarus Verilog, and compares it with the whole circuit. The parameters are left in `build/model/CORNER/bunta_params.svh`, with the figures in `model_figures.txt` beside them. A testbench compiles the model with `iverilog -g2012 -I build/model/CORNER model/section.sv model/bunta.sv ...` and instantiates it as `bunta #(`BUNTA_PARAMS) dut (...)`.

```
make model CORNER=ss VDD=1.62 TEMP=125
```

`make eye` runs the model bench at the five locked corners, then PRBS7 records of 10⁵ bits at 150 Mb/s through the model and the reference receiver at tt and at the corner of worst sensitivity, each at the sensitivity level and 3 dB above it. It writes `doc/eye_record.md` and `doc/eye.png` and takes about 10 minutes. `make plots` runs the curve benches and draws `doc/plot_ac.png`, `doc/plot_bw_temp.png` and `doc/plot_noise.png` with gnuplot, together with the eye and the core layout. `make model-test` runs the model's testbenches on a hand-written parameter set, and `make test` runs it too.

`make trim DIE=tt|ss|ff|ss_lowpoly|ff_highpoly` runs the Tcl production tester on a simulated die at 27 C and prints the codes and the replica reading, and refuses a die that no magnitude code brings within half a step of the target. `make slope-table` runs the tempco bench at tt, ss_cold and ff_cold and writes `benches/slope_table.inc`. `make blocks` runs the block benches alone.

## 5 Tools

The project needs ngspice 45, Magic, netgen and KLayout, Icarus Verilog 13, the sky130A kit under `PDK_ROOT`, tclsh with tcllib, and `signoff`, the sign-off command installed on the machine. `make layout-png` also needs a Python with KLayout's module, taken from `PYTHON_EXE`, and `make plots` and `make eye` draw with gnuplot (Debian's gnuplot-nox). `.ci/run` installs the Debian packages it uses and then runs `make test`. The last line of `signoff run` gives the verdict, and only SIGNOFF PASS is signed off. In the CI run of commit f37fc2e all three configurations ended SIGNOFF PASS.
