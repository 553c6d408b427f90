* ----------------------------------------------------------------------
* bunta_bias.spice  tail reference with trimmed temperature slope
* ----------------------------------------------------------------------

.subckt bunta_bias slope0 slope1 slope2 nsum nbias vdd vss

* ----------------------------------------------------------------------
* Constant-gm cell, rising current
* ----------------------------------------------------------------------
* Beta multiplier in strong inversion. Icgm = 2/(kn*(W/L)*R^2)*(1-1/sqrt(K))^2
* rises with temperature because kn falls faster than R rises.

XMN1   ng  ng  vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.6 as=0.6 pd=4.6 ps=4.6 $ diode, Vov near 0.4 V for a mobility-led slope
XMN2   pg  ng  rs  vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.2 as=1.2 pd=10 ps=10 $ K = 4
XRCGM  rs  vss vss sky130_fd_pr__res_high_po w=1 l=27 $ sets Icgm to 20 uA
XMP1   ng  pg  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=2 ad=1.2 as=1.2 pd=10 ps=10 $ 1:1 mirror
XMP2   pg  pg  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=2 ad=1.2 as=1.2 pd=10 ps=10 $ diode

* start-up
* While ng sits at zero, xsense_cgm is off and the weak pull-up holds sx_cgm
* high, so xstart_cgm draws current out of pg into ng. Once the cell runs,
* ng turns xsense_cgm on and xstart_cgm is cut off.
XPU_CGM    sx_cgm vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.13 as=0.13 pd=1.5 ps=1.5 $ weak pull-up, below 1 uA
XSENSE_CGM sx_cgm ng  vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.6 as=0.6 pd=4.6 ps=4.6 $ strong against the pull-up
XSTART_CGM pg  sx_cgm ng vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.3 as=0.3 pd=2.6 ps=2.6 $ start-up device

* ----------------------------------------------------------------------
* VGS/R cell, falling current
* ----------------------------------------------------------------------
* XMN3 holds its own VGS across XRVGS, so Ivgs = VGS3/R and falls with
* temperature as VGS3 does.

XMN3   nd  ngv vss vss sky130_fd_pr__nfet_01v8_lvt w=32 l=1 nf=8 ad=4.8 as=4.8 pd=40 ps=40 $ VGS reference, weak inversion for a steep VGS slope
XMN4   pv  nd  ngv vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=4 ad=2.4 as=2.4 pd=20 ps=20 $ low Vt keeps nd clear of vdd at 1.62 V
XRVGS  ngv vss vss sky130_fd_pr__res_high_po w=1 l=75 $ sets Ivgs to 20 uA
XMP3   pv  pv  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=4 ad=2.4 as=2.4 pd=20 ps=20 $ diode
XCVGS  nd  vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.9 pF, dominant pole of the cell loop
XMP4   nd  pv  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=4 ad=2.4 as=2.4 pd=20 ps=20 $ 1:1 into XMN3

* start-up
XPU_VGS    sx_vgs vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.13 as=0.13 pd=1.5 ps=1.5 $ weak pull-up, below 1 uA
XSENSE_VGS sx_vgs ngv vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.2 as=1.2 pd=8.6 ps=8.6 $ strong against the pull-up
XSTART_VGS pv  sx_vgs nd vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.3 as=0.3 pd=2.6 ps=2.6 $ start-up device

* ----------------------------------------------------------------------
* Plain constant-gm output for followers and CMFB
* ----------------------------------------------------------------------

XMPB   nbias pg  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=2 ad=1.2 as=1.2 pd=10 ps=10 $ Icgm
XMNB   nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.2 as=1.2 pd=10 ps=10 $ 20 uA diode, mirrored by the sinks

* ----------------------------------------------------------------------
* Signed slope mix into nsum
* ----------------------------------------------------------------------
* Iref = Ivgs + (s/4)*(Icgm - Ivgs). Each unit of weight 1 adds Icgm/4
* from a pMOS copy of XMP2 and removes Ivgs/4 through an nMOS copy of XMN3.

* fixed Ivgs leg
XMPV   nsum pv  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=4 ad=2.4 as=2.4 pd=20 ps=20 $ Ivgs

* code inverters
XIP0 slopeb0 slope0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.3 as=0.3 pd=2.6 ps=2.6
XIN0 slopeb0 slope0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.15 as=0.15 pd=1.6 ps=1.6
XIP1 slopeb1 slope1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.3 as=0.3 pd=2.6 ps=2.6
XIN1 slopeb1 slope1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.15 as=0.15 pd=1.6 ps=1.6
XIP2 slopeb2 slope2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.3 as=0.3 pd=2.6 ps=2.6
XIN2 slopeb2 slope2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.15 as=0.15 pd=1.6 ps=1.6

* weight 1
XMPU0 pu0  pg     vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.6 as=0.6 pd=4.6 ps=4.6 $ Icgm/4
XMPS0 nsum slopeb0 pu0 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.6 as=0.6 pd=4.6 ps=4.6 $ switch
XMNS0 nsum slope0  nu0 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.3 as=0.3 pd=2.6 ps=2.6 $ switch
XMNU0 nu0  ngv    vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=2 ad=1.2 as=1.2 pd=10 ps=10 $ Ivgs/4

* weight 2
XMPU1 pu1  pg     vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.2 as=1.2 pd=8.6 ps=8.6 $ Icgm/2
XMPS1 nsum slopeb1 pu1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.2 as=1.2 pd=8.6 ps=8.6 $ switch
XMNS1 nsum slope1  nu1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.2 as=1.2 pd=8.6 ps=8.6 $ switch
XMNU1 nu1  ngv    vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 nf=4 ad=2.4 as=2.4 pd=20 ps=20 $ Ivgs/2

* weight 4
XMPU2 pu2  pg     vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=2 ad=1.2 as=1.2 pd=10 ps=10 $ Icgm
XMPS2 nsum slopeb2 pu2 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.2 as=1.2 pd=10 ps=10 $ switch
XMNS2 nsum slope2  nu2 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.2 as=1.2 pd=10 ps=10 $ switch
XMNU2 nu2  ngv    vss vss sky130_fd_pr__nfet_01v8_lvt w=32 l=1 nf=8 ad=4.8 as=4.8 pd=40 ps=40 $ Ivgs

.ends bunta_bias
