* ----------------------------------------------------------------------
* bunta_core.spice  input pair, feedback resistors and second stage
* ----------------------------------------------------------------------

.subckt bunta_core inp inn fbp fbn d1p d1n tail1 g2p g2n ptail outp outn vdd vss

* Junction areas are those that layout/core.tcl draws. Every diffusion
* stripe of the kit's generators is 0.29 um wide, so a stripe of finger
* width W has 0.29*W of area and 2*(W + 0.29) of perimeter, and each
* device sums its drain and its source stripes. The sources take the end
* stripes of every unit.

* ----------------------------------------------------------------------
* Stage 1, shunt-feedback pair
* ----------------------------------------------------------------------

* input pair, 30 units of two fingers each, S D S
XM1a d1p inp tail1 vss sky130_fd_pr__nfet_01v8 w=300 l=0.25 nf=60 ad=43.5 as=87.0 pd=317.4 ps=634.8 $ gm/ID 17 at 1.25 mA, 0.25 um keeps gds well under 1/RD at ff
XM1b d1n inn tail1 vss sky130_fd_pr__nfet_01v8 w=300 l=0.25 nf=60 ad=43.5 as=87.0 pd=317.4 ps=634.8 $ matched to M1a

* drain loads
XRDa vdd d1p vss sky130_fd_pr__res_high_po w=5.73 l=3.1 $ 250 ohm, gm1*RD about 5.4
XRDb vdd d1n vss sky130_fd_pr__res_high_po w=5.73 l=3.1 $ matched to RDa

* feedback resistors, two equal segments each
* The gate ends come out as fbp and fbn, joined to inp and inn one level
* up, so that the loop bench can break both loops at matched points.
* Drawn 2.85 um wide because head mismatch sets CMRR in narrow poly.
XRFa1 d1p rfa vss sky130_fd_pr__res_high_po w=2.85 l=14.6 $ 1.8 kohm segment
XRFa2 rfa fbp vss sky130_fd_pr__res_high_po w=2.85 l=14.6 $ 1.8 kohm segment
XRFb1 d1n rfb vss sky130_fd_pr__res_high_po w=2.85 l=14.6 $ 1.8 kohm segment
XRFb2 rfb fbn vss sky130_fd_pr__res_high_po w=2.85 l=14.6 $ 1.8 kohm segment

* ----------------------------------------------------------------------
* Stage 2, pMOS pair with resistor loads
* ----------------------------------------------------------------------

* tail, gate from the CMFB amplifier, drawn as two halves of 12 fingers
XM7 s2 ptail vdd vdd sky130_fd_pr__pfet_01v8_lvt w=240 l=0.5 nf=24 ad=34.8 as=40.6 pd=246.96 ps=288.12 $ 0.78 mA at VSD 0.2 V, ff_cold

* pair, in its own well on s2, two units of 12 fingers each
* M2a takes the follower of d1p and drives outn, so light on inp raises outp.
XM2a outn g2p s2 s2 sky130_fd_pr__pfet_01v8_lvt w=216 l=0.35 nf=24 ad=31.32 as=36.54 pd=222.96 ps=260.12 $ gm/ID near 14 at 0.39 mA, A2 = (gm/ID)*VOCM
XM2b outp g2n s2 s2 sky130_fd_pr__pfet_01v8_lvt w=216 l=0.35 nf=24 ad=31.32 as=36.54 pd=222.96 ps=260.12 $ matched to M2a

* output loads
XRLa outn vss vss sky130_fd_pr__res_high_po w=2.85 l=8.8 $ 1.15 kohm, I2*RL = VOCM, current sized for M2 noise
XRLb outp vss vss sky130_fd_pr__res_high_po w=2.85 l=8.8 $ matched to RLa

.ends bunta_core
