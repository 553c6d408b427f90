* ----------------------------------------------------------------------
* bunta_bias.spice  tail reference with trimmed temperature slope
* ----------------------------------------------------------------------

.subckt bunta_bias slope0 slope1 slope2 nsum nbias vocm vdd vss

* ----------------------------------------------------------------------
* Constant-gm cell, rising current
* ----------------------------------------------------------------------
* Beta multiplier in strong inversion. Icgm = 2/(kn*(W/L)*R^2)*(1-1/sqrt(K))^2
* rises with temperature because kn falls faster than R rises.

XMN1   ng  ng  vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.6 as=0.6 pd=4.6 ps=4.6 $ diode, Vov near 0.4 V for a mobility-led slope
XMN2   pg  ng  rs  vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.2 as=1.2 pd=10 ps=10 $ K = 4
XRCGM  rs  vss vss sky130_fd_pr__res_high_po w=1 l=27 $ sets Icgm to 20 uA
XMP1   ng  pg  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=2 ad=2.4 as=2.4 pd=20 ps=20 $ 1:1 mirror
XMP2   pg  pg  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=2 ad=2.4 as=2.4 pd=20 ps=20 $ diode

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
* XMPA holds its own VSG across XRVGS, so Ivgs = VSG/R. The pMOS form is
* used because the low-Vt pMOS VSG falls about -0.3 %/K, three times the
* slope of the nMOS VGS in this kit.

XRVGS  vdd gv  vss sky130_fd_pr__res_high_po w=1 l=82 $ sets Ivgs to 20 uA
XMPA   nd  gv  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=1 nf=8 ad=9.6 as=9.6 pd=80 ps=80 $ VSG reference, weak inversion for a steep slope
XMPF   nv  nd  gv  gv  sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=4 ad=2.4 as=2.4 pd=20 ps=20 $ follower in its own well, so body effect leaves it headroom at ss_cold
XMND   nv  nv  vss vss sky130_fd_pr__nfet_01v8_lvt w=32 l=2 nf=4 ad=4.8 as=4.8 pd=40 ps=40 $ diode, low Vt and wide for headroom at ss_cold
XMNM   nd  nv  vss vss sky130_fd_pr__nfet_01v8_lvt w=32 l=2 nf=4 ad=4.8 as=4.8 pd=40 ps=40 $ 1:1 into XMPA
XCVGS  nd  vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pF, dominant pole of the cell loop

* start-up
XPU_VGS    sx_vgs vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.13 as=0.13 pd=1.5 ps=1.5 $ weak pull-up, below 1 uA
XSENSE_VGS sx_vgs nv  vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.2 as=1.2 pd=8.6 ps=8.6 $ strong against the pull-up
XSTART_VGS nd  sx_vgs nv vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.3 as=0.3 pd=2.6 ps=2.6 $ start-up device

* ----------------------------------------------------------------------
* Plain constant-gm output for followers and CMFB
* ----------------------------------------------------------------------

XMPB   nbias pg  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=2 ad=2.4 as=2.4 pd=20 ps=20 $ Icgm
XMNB   nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.2 as=1.2 pd=10 ps=10 $ 20 uA diode, mirrored by the sinks

* ----------------------------------------------------------------------
* Signed slope mix into nsum
* ----------------------------------------------------------------------
* Iref = Ivgs + (s/4)*(Icgm - Ivgs). Each unit of weight 1 adds Icgm/4
* from a pMOS copy of XMP2 and removes Ivgs/4 through an nMOS copy of XMND.

* fixed Ivgs leg
* Ivgs is copied from XMND and turned round in a pMOS diode, since a copy
* of XMPA would see a VSD that moves with temperature.
XMNC   pcv  nv  vss vss sky130_fd_pr__nfet_01v8_lvt w=32 l=2 nf=4 ad=4.8 as=4.8 pd=40 ps=40 $ Ivgs
XMPCD  pcv  pcv vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=2 ad=2.4 as=2.4 pd=20 ps=20 $ diode
XMPV   nsum pcv vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=2 ad=2.4 as=2.4 pd=20 ps=20 $ Ivgs

* code inverters
XIP0 slopeb0 slope0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.3 as=0.3 pd=2.6 ps=2.6 $ static code inverter, minimum size
XIN0 slopeb0 slope0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.15 as=0.15 pd=1.6 ps=1.6 $ static code inverter, minimum size
XIP1 slopeb1 slope1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.3 as=0.3 pd=2.6 ps=2.6 $ static code inverter, minimum size
XIN1 slopeb1 slope1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.15 as=0.15 pd=1.6 ps=1.6 $ static code inverter, minimum size
XIP2 slopeb2 slope2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.3 as=0.3 pd=2.6 ps=2.6 $ static code inverter, minimum size
XIN2 slopeb2 slope2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.15 as=0.15 pd=1.6 ps=1.6 $ static code inverter, minimum size

* weight 1
XMPU0 pu0  pg      vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.2 as=1.2 pd=8.6 ps=8.6 $ Icgm/4
XMPS0 nsum slopeb0 pu0 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.6 as=0.6 pd=4.6 ps=4.6 $ switch
XMNS0 nsum slope0  nu0 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.6 as=0.6 pd=4.6 ps=4.6 $ switch
XMNU0 nu0  nv      vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 nf=1 ad=2.4 as=2.4 pd=16.6 ps=16.6 $ Ivgs/4

* weight 2
XMPU1 pu1  pg      vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.4 as=2.4 pd=16.6 ps=16.6 $ Icgm/2
XMPS1 nsum slopeb1 pu1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.2 as=1.2 pd=8.6 ps=8.6 $ switch
XMNS1 nsum slope1  nu1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.2 as=1.2 pd=8.6 ps=8.6 $ switch
XMNU1 nu1  nv      vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=2 nf=2 ad=2.4 as=2.4 pd=20 ps=20 $ Ivgs/2

* weight 4
XMPU2 pu2  pg      vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=2 ad=2.4 as=2.4 pd=20 ps=20 $ Icgm
XMPS2 nsum slopeb2 pu2 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.2 as=1.2 pd=10 ps=10 $ switch
XMNS2 nsum slope2  nu2 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.2 as=1.2 pd=10 ps=10 $ switch
XMNU2 nu2  nv      vss vss sky130_fd_pr__nfet_01v8_lvt w=32 l=2 nf=4 ad=4.8 as=4.8 pd=40 ps=40 $ Ivgs

* ----------------------------------------------------------------------
* Output common-mode reference
* ----------------------------------------------------------------------
* VOCM = R*(Icgm/4 + Ivgs/4). Ivgs*R is a resistor ratio times the VSG
* of XMPA, which falls, and Icgm*R rises, so the sum holds 0.45 V against
* temperature and supply, which a divider from vdd could not.

XMPOC  vocm pg  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.2 as=1.2 pd=8.6 ps=8.6 $ Icgm/4
XMPOV  vocm pcv vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.2 as=1.2 pd=8.6 ps=8.6 $ Ivgs/4
XROCM  vocm vss vss sky130_fd_pr__res_high_po w=1 l=122 $ 44 kohm for 0.45 V
XCOCM  vocm vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF, filters the reference

.ends bunta_bias
