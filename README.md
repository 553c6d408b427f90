<!--
  ----------------------------------------------------------------------
  README.md  BUNTA transimpedance amplifier, overview and results
  ----------------------------------------------------------------------
-->

# BUNTA

BUNTA is a fully differential 150 Mb/s transimpedance amplifier hard macro on SKY130 at 1.8 V. It reads the large integrated 850 nm photodiode of an automotive optical receiver and drives an on-chip limiting amplifier. An nfet_01v8 input pair with res_high_po loads and shunt-feedback resistors sets its own input common mode, source followers shift the drains down into a pMOS second stage, and a common-mode loop holds the output at 0.45 V. A dummy photodiode on the second input turns substrate crosstalk into common mode.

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
| bunta_bias | constant-gm and VSG/R cells with their start-ups, signed slope mix, VOCM reference |
| bunta_tail | magnitude DAC for tail1 and its 1/32 replica on ibtest |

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

The figures below come from `signoff run signoff/bunta.toml` on the schematic, on 2026-12-23, as `.ci/run` made it on a clean clone of commit 4663db9. The saturation-margin and start-up device rows are the project's own checks, added in later work, and their figures come from the `signoff run` of that later work tree, which gave the same figures as commit 4663db9 for every other row. Every figure is taken after the production trim, which each bench repeats at 27 C and 1.80 V before it restores the corner. The core is not drawn yet, so no figure comes from an extracted layout, and the model is not built.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| Bandwidth (MHz) | ≥ 100 | 155.8 | 145.2 | 141.3 | 173.2 | 170.6 |
| Transimpedance (dBΩ) | ≥ 72 | 76.57 | 79.56 | 76.42 | 76.10 | 73.74 |
| Bandwidth ratio, −40 to 125 C | ≤ 1.35 | 1.028 | 1.036 | | 1.017 | |
| Noise to 100 MHz (nA rms) | ≤ 80 | 48.7 | 40.6 | 51.3 | 47.5 | 59.3 |
| Phase margin, feedback loop (deg) | ≥ 50 | 99.2 | 98.5 | 97.6 | 100.8 | 99.5 |
| Phase margin, CMFB loop (deg) | ≥ 50 | 74.0 | 81.9 | 76.6 | 70.4 | 67.6 |
| Start-up settling (µs) | ≤ 10 | 0.31 | 0.80 | 0.37 | 0.28 | 0.20 |
| Supply current (mA) | ≤ 8 | 4.28 | | | | |
| PRBS7 bit errors | 0 | 0 | 0 | 0 | 0 | 0 |
| Output common mode error (%) | ±10 | −2.2 | +3.0 | −2.8 | −1.8 | +2.4 |
| Smallest saturation margin of the four stacks (V) | ≥ 0.05 | 0.480 | 0.298 | 0.151 | 0.473 | 0.259 |
| Start-up device current after settling (%) | ≤ 1 | < 1e-8 | < 1e-8 | < 1e-8 | < 1e-8 | < 1e-8 |
| Magnitude code after trim | | 3 | 6 | 6 | 1 | 1 |
| Slope code after trim | | 4 | 4 | 4 | 4 | 4 |

The bandwidth ratio is judged at one corner of each process and supply, since the bench sweeps −40 to 125 C itself. CMRR at 10 MHz is 40.5 dB at the worst of 30 fixed-seed mismatch samples at tt, against a limit of 30 dB. The stretch row for the bandwidth ratio at tt (≤ 1.15) is met with 1.028. The model's bandwidth agreement and the sensitivity stretch row have no figure yet, because the model is not built, and they stand in `signoff/pending`.

## 4 Use

`make sim` runs the ac, noise, loop and step benches through `signoff sim` at one process, supply and temperature.

```
make sim CORNER=ss VDD=1.62 TEMP=125
```

`make test` runs the tcltest cases in `tests/` and then `signoff run` on every configuration in `signoff/`.

```
make test
```

`make trim DIE=tt|ss|ff` runs the Tcl production tester on a simulated die at 27 C and prints the codes and the replica reading. `make slope-table` runs the tempco bench at tt, ss_cold and ff_cold and writes `benches/slope_table.inc`. `make blocks` runs the block benches alone.

## 5 Tools

The project needs ngspice 45, the sky130A kit under `PDK_ROOT`, tclsh with tcllib, and `signoff`, the sign-off command installed on the machine. `.ci/run` installs the Debian packages it uses and then runs `make test`. The last line of `signoff run` gives the verdict, and only SIGNOFF PASS is signed off. The current verdict is SIGNOFF OPEN, because the items in `signoff/pending` (the drawn core, the model, the eye and the datasheet) are not built yet.
