* ----------------------------------------------------------------------
* bunta_core.spice  input pair, feedback resistors and second stage
* ----------------------------------------------------------------------

.subckt bunta_core inp inn d1p d1n tail1 g2p g2n ptail outp outn vdd vss

* ----------------------------------------------------------------------
* Stage 1, shunt-feedback pair
* ----------------------------------------------------------------------

* input pair
XM1a d1p inp tail1 vss sky130_fd_pr__nfet_01v8 w=180 l=0.15 nf=36 ad=27.0 as=27.0 pd=216 ps=216 $ gm/ID 14 at 1.25 mA, VGS low enough for ss_hot
XM1b d1n inn tail1 vss sky130_fd_pr__nfet_01v8 w=180 l=0.15 nf=36 ad=27.0 as=27.0 pd=216 ps=216 $ matched to M1a

* drain loads
XRDa vdd d1p vss sky130_fd_pr__res_high_po w=5.73 l=3.1 $ 250 ohm, gm1*RD about 4.5
XRDb vdd d1n vss sky130_fd_pr__res_high_po w=5.73 l=3.1 $ matched to RDa

* feedback resistors, two equal segments each
* Drawn 2.85 um wide because head mismatch sets CMRR in narrow poly.
XRFa1 d1p rfa vss sky130_fd_pr__res_high_po w=2.85 l=11.9 $ 1.5 kohm segment
XRFa2 rfa inp vss sky130_fd_pr__res_high_po w=2.85 l=11.9 $ 1.5 kohm segment
XRFb1 d1n rfb vss sky130_fd_pr__res_high_po w=2.85 l=11.9 $ 1.5 kohm segment
XRFb2 rfb inn vss sky130_fd_pr__res_high_po w=2.85 l=11.9 $ 1.5 kohm segment

* ----------------------------------------------------------------------
* Stage 2, pMOS pair with resistor loads
* ----------------------------------------------------------------------

* tail, gate from the CMFB amplifier
XM7 s2 ptail vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=0.5 nf=16 ad=12.0 as=12.0 pd=96 ps=96 $ 0.26 mA at VSD 0.2 V, ff_cold

* pair, in its own well on s2
* M2a takes the follower of d1p and drives outn, so light on inp raises outp.
XM2a outn g2p s2 s2 sky130_fd_pr__pfet_01v8_lvt w=72 l=0.35 nf=12 ad=10.8 as=10.8 pd=84 ps=84 $ near weak inversion for gain, A2 = (gm/ID)*VOCM
XM2b outp g2n s2 s2 sky130_fd_pr__pfet_01v8_lvt w=72 l=0.35 nf=12 ad=10.8 as=10.8 pd=84 ps=84 $ matched to M2a

* output loads
XRLa outn vss vss sky130_fd_pr__res_high_po w=1.41 l=14.0 $ 3.5 kohm, I2*RL = VOCM
XRLb outp vss vss sky130_fd_pr__res_high_po w=1.41 l=14.0 $ matched to RLa

.ends bunta_core
