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
| pd | static input | power-down, low in operation. High stops every current of the macro and leaves the codes as they are. outp and outn then sit equal at vss, so the receiver must hold the limiting amplifier off with the same signal |
| ibtest | output | 1/32 replica of the tail current, sunk from a tester held at 0.9 V during the trim, tied to vss in operation, which turns the replica off |
| vdd, vss | supply | 1.62 to 1.98 V, ground and substrate |

## 3 Results

Every figure below comes from `make test` at commit e74f321, run by `.ci/run` on a clean clone with an empty HOME on 2026-12-24, which ran `signoff run` on signoff/bunta.toml, signoff/bunta_core.toml and signoff/bunta_schematic.toml and ended SIGNOFF PASS on all three. The benches are run through `signoff`, which sets the models, corners and ngspice's start-up lines, and a deck run by hand in ngspice gives other figures. Each bench repeats the production trim at 27 C and 1.80 V before it restores the corner.

The table gives each row's worst figure. The schematic column covers the five locked corners and twelve crossings of signoff/bunta_schematic.toml, where every cell is simulated from its schematic with estimated wire loads. The extracted column covers the five locked corners of signoff/bunta.toml, where the drawn core is simulated from its capacitance-only extraction and the other four cells from their schematics, with estimated routes between the cells. Mismatch rows give the worst of 30 fixed-seed samples at tt. Rows that probe devices by name run on the schematic only. doc/datasheet.md gives every figure at every corner.

| Row | Limit | Set by | Worst, schematic | Worst, extracted core |
|---|---|---|---|---|
| `bandwidth` (MHz) | ≥ 100 | specification | 113.5, ff_highpoly_1v62_hot | 117.6, ss_hot |
| `transimpedance` (dBΩ) | ≥ 72 | specification | 74.76, ff_1v62_hot | 76.08, ff_hot |
| `bandwidth_ratio`, −40 to 125 C | ≤ 1.35 | specification | 1.031, ss_cold | 1.031, ss_cold |
| `bandwidth_ratio_crossings` | ≤ 1.35 | project | 1.051, ss_lowpoly_1v62_cold |  |
| `bandwidth_ratio_typical` | ≤ 1.15 | specification, stretch | 1.021, tt | 1.022, tt |
| `noise`, 10 kHz to 100 MHz (nA rms) | ≤ 80 | specification | 50.2, ss_lowpoly_1v62_hot | 48.6, ff_hot |
| `phase_margin_feedback` (deg) | ≥ 50 | specification | 96.1, ss_1v98_hot | 96.3, ss_hot |
| `phase_margin_cmfb` (deg) | ≥ 50 | specification | 64.4, ss_lowpoly_1v98_hot | 64.9, ff_cold |
| `startup` (µs) | ≤ 10 | specification | 2.61, ss_hot | 2.61, ss_hot |
| `cmrr` at 10 MHz (dB) | ≥ 30 | specification | 41.64 | 43.64 |
| `cmrr_dummy_high`, dummy photodiode 1 % above (dB) | ≥ 30 | project | 36.04 | 35.65 |
| `cmrr_dummy_low`, dummy photodiode 1 % below (dB) | ≥ 30 | project | 34.74 | 36.07 |
| `cmrr_corners`, nominal extracted core (dB) | ≥ 30 | project |  | 76.48, ss_hot |
| `supply_current`, after a power-up from 0 V (mA) | ≤ 8 | specification | 4.25, tt | 4.25, tt |
| `function_typical`, `function`, PRBS7 bit errors | 0 | specification | 0 | 0 |
| `model_bandwidth`, error against the transistors (%) | ≤ 10 | specification | 0.65, ss_cold | 0.66, ss_cold |
| `sensitivity` (dBm) | ≤ −27 | specification, stretch | −27.18, ss_lowpoly_1v62_hot | −27.25, ff_hot |
| `model_own_bandwidth` (MHz) | ≥ 100 | project | 113.9, ff_highpoly_1v62_hot | 118.3, ss_hot |
| `model_own_bandwidth_typical` (MHz) | ≥ 100 | project |  | 127.7, tt |
| `model_own_transimpedance` (dBΩ) | ≥ 72 | project | 74.89, ff_1v62_hot | 76.21, ff_hot |
| `model_own_noise` (nA rms) | ≤ 80 | project | 49.3, ss_lowpoly_1v62_hot | 47.7, ff_hot |
| `model_noise_agreement` (%) | ≤ 10 | project | 0.75, ff_highpoly_1v62_hot | 0.76, ss_hot |
| `model_eye_agreement` (%) | ≤ 10 | project | 2.45, ff_highpoly_1v62_hot | 2.09, ss_hot |
| `ocm`, output common mode against 0.45 V (%) | ±10 | project | −1.82, ss_lowpoly_1v62_cold | −1.80, ss_cold |
| `ocm_mismatch` (%) | ±10 | project | −4.07 | −4.07 |
| `tail_current` after trim (%) | ±18.8 | project | −7.68, ss_lowpoly_1v62_cold |  |
| `tail_current_mismatch` (%) | ±18.8 | project | +8.51 |  |
| `replica_tracking` (%) | ±1 | project | −0.24, ff_cold |  |
| `replica_tracking_codes` (%) | ≤ 1 | project | 0.66, ss_cold |  |
| `startup_device` (%) | ≤ 1 | project | 5.3e−4, ff_highpoly_1v98_hot |  |
| `pm_bias_vgs` (deg) | ≥ 50 | project | 80.2, ss_lowpoly_1v98_cold | 80.6, ff_cold |
| `pm_bias_ref` (deg) | ≥ 50 | project | 64.6, ff_1v62_cold | 64.6, ff_cold |
| `cgm_loop_gain`, peak | ≤ 0.9 | project | 0.707, ss_lowpoly_1v98_hot | 0.702, ff_hot |
| `pd_supply_current`, pd high (µA) | ≤ 50 | project | 10.26, ff_hot | 10.38, ff_hot |
| `pd_supply_current_typical`, pd high (µA) | ≤ 1 | project | 0.029, tt | 0.029, tt |
| `wake_up` after pd falls (µs) | ≤ 10 | project | 2.59, ss_hot | 2.58, ss_hot |
| `pd_output_level`, pd high (V) | ≤ 0.05 | project | 0.0043, ff_highpoly_1v98_hot | 0.0033, ff_hot |
| `headroom_*`, smallest saturation margin of the eleven headroom rows (V) | ≥ 0.05 | project | 0.062, headroom_replica_cascode at ff_cold | |
| `wiring_symmetry`, drawn core (fF) | ≤ 3 | project | | 0.43, ss_cold |

The stretch rows are met at every corner of both configurations, the sensitivity with 0.18 dB to spare at its worst crossing. The σ estimate of the sensitivity is optimistic by the intersymbol interference that it leaves out. In the eye record of `make eye` (doc/eye_record.md, circuit and model of commit 7a4bd28) the measured Q reaches 7.03 at a level 0.17 dB above the estimate at tt (−28.01 dBm), 0.09 dB above at ff_hot (−27.17 dBm) and 0.17 dB above at the worst crossing, ss_lowpoly_1v62_hot (−27.01 dBm), so even there the stretch limit of −27 dBm holds by 0.01 dB.

With `pd` high the macro draws at most 10.4 µA over the corners and crossings and 0.029 µA at tt, its outputs sit within 4.4 mV of vss, and it returns to its running levels within 2.6 µs of the release. The core is drawn by `layout/core.tcl` in Magic (75.0 × 84.5 µm, 6337 µm², 676 fF of extracted wiring), with DRC clean in KLayout and Magic and LVS matching uniquely, 25 devices and 15 nets on each side. The other four cells are not drawn yet.

![Drawn core](doc/layout_core.png)

Nine faults are planted as patches that the sign-off command applies to a copy of the project, and each was caught in the same run: two dead start-up devices, two layout slips, the feedback resistors drawn twice as long, and three slips in the trim and eye code that their own tests must catch. The datasheet, section 9, lists them with their figures. `.ci/run` on a clean clone of commit 3f20d34, which holds the circuits, benches and code of e74f321 with these figures written in, gave the same figures and took 511 s on an idle 8-core machine.

### 3.1 Pending

signoff/pending lists the four cells that are not drawn yet, bunta_follower, bunta_cmfb, bunta_bias and bunta_tail, which are simulated from their schematics. Their configurations and their locked rows come with their drawings. No row is pending.

## 4 Use

`make sim` draws the core and runs the ac, noise, loop and step benches through `signoff sim` at one process, supply and temperature, with the core extracted.

```
make sim CORNER=ss VDD=1.62 TEMP=125
```

`make layout` draws the core into build/gds and runs `signoff run signoff/bunta_core.toml` (DRC, LVS, extraction, its bandwidth row and the wiring-symmetry row). `make pex CORNER=...` extracts the core and runs the ac, noise, loop and cmrr benches on the extracted core. `make draw` draws without sign-off and writes `build/gds/bunta_core.commit` beside the GDS, which names the commit that the drawing came from and whether `layout/` differed from it. `make layout-png` renders doc/layout_core.png.

`make test` draws the core and runs the tcltest cases in `tests/` and the model's testbenches beside `signoff run` on every configuration in `signoff/`, all side by side, and prints each log whole at the end.

```
make test
```

`make model` runs the model bench through `signoff sim` at one process, supply and temperature, with the core extracted. The bench trims the circuit, simulates its blocks, fits the real-number model `model/bunta.sv` to them, runs the model and its self-checking testbench in Icarus Verilog, and compares it with the whole circuit. It trims the circuit and simulates every block in one ngspice run, and then runs its Icarus parts side by side, each on one thread. The parameters are left in `build/model/CORNER/bunta_params.svh`, with the figures in `model_figures.txt` beside them, and both name the process corner, supply and temperature they were made at. A testbench compiles the model with `iverilog -g2012 -I build/model/CORNER model/section.sv model/bunta.sv ...` and instantiates it as `bunta #(`BUNTA_PARAMS) dut (...)`.

```
make model CORNER=ss VDD=1.62 TEMP=125
```

`make eye` draws the core and runs the model bench at the five locked corners with the drawn core and at the twelve crossings from the schematics. It then runs PRBS7 records of 10⁵ bits (`EYE_BITS`) at 150 Mb/s through the model and the reference receiver at tt, at the locked corner of the worst sensitivity and at the crossing of the worst sensitivity, each at the sensitivity level, 3 dB above it, and at the levels of a short search for the level at which the measured Q reaches 7.03. That level less the sensitivity is the loss of the σ estimate. Every run goes `EYE_JOBS` (4 by default) at a time. It writes `doc/eye_record.md`, which names the commits of the circuit and of the drawing, and `doc/eye.png`, and it refuses a drawing older than `layout/`. A record of 10⁵ bits can show a bit error ratio down to about 1e-5, so the 1e-12 of the sensitivity is inferred from the measured Q. `make plots` runs the curve benches and draws `doc/plot_ac.png`, `doc/plot_bw_temp.png` and `doc/plot_noise.png` with gnuplot, together with the eye and the core layout. `make model-test` runs the model's testbenches on a hand-written parameter set, and `make test` runs it too.

`make trim DIE=tt|ss|ff|ss_lowpoly|ff_highpoly` runs the Tcl production tester on a simulated die at 27 C and prints the codes and the replica reading, and refuses a die that no magnitude code brings within half a step of the target. `make slope-table` runs the tempco bench at tt, ss_cold and ff_cold and writes `benches/slope_table.inc`. `make blocks` runs the block benches alone, in the schematic configuration, since they probe devices by name.

## 5 Tools

The project needs ngspice 45, Magic, netgen and KLayout, Icarus Verilog 13, the sky130A kit under `PDK_ROOT`, tclsh with tcllib, and `signoff`, the sign-off command installed on the machine. `make layout-png` also needs a Python with KLayout's module, taken from `PYTHON_EXE`, and `make plots` and `make eye` draw with gnuplot (Debian's gnuplot-nox). `.ci/run` installs the Debian packages it uses and then runs `make test`. The last line of `signoff run` gives the verdict, and only SIGNOFF PASS is signed off. In `make test` at commit e74f321 all three configurations ended SIGNOFF PASS.
