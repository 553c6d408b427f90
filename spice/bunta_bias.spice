* ----------------------------------------------------------------------
* bunta_bias.spice  tail reference with trimmed slope, and VOCM bandgap
* ----------------------------------------------------------------------

.subckt bunta_bias slope0 slope1 slope2 pd pdb nsum nbias vocm vdd vss

* ----------------------------------------------------------------------
* Constant-gm cell, rising current
* ----------------------------------------------------------------------
* Beta multiplier in strong inversion. Icgm = 2/(kn*(W/L)*R^2)*(1-1/sqrt(K))^2
* rises with temperature because kn falls faster than R rises.

XMN1   ng  ng  vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.2 as=1.2 pd=9.2 ps=9.2 $ diode in strong inversion for a mobility-led slope, kept at l=2 since a longer channel steepens the slope
XMN2   pg  ng  rs  vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=2 ad=2.4 as=2.4 pd=20 ps=20 $ K = 4
XRCGM  rs  vss vss sky130_fd_pr__res_high_po w=2.85 l=53.52 $ 6.25 kohm with its head, sets Icgm to 20 uA
XMP1   ng  pg  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=6 nf=2 ad=7.2 as=7.2 pd=60 ps=60 $ 1:1 mirror, long since the low-Vt pMOS matches worst
XMP2   pg  pg  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=6 nf=2 ad=7.2 as=7.2 pd=60 ps=60 $ diode

* start-up
* While ng sits at zero, xsense_cgm is off and the weak pull-up holds sx_cgm
* high, so xstart_cgm draws current out of pg into ng. Once the cell runs,
* ng turns xsense_cgm on and xstart_cgm is cut off.
XPU_CGM    sx_cgm vss    pu_cgm vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.13 as=0.13 pd=1.5 ps=1.5 $ weak pull-up, below 1 uA
XPS_CGM    pu_cgm pd     vdd    vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.13 as=0.13 pd=1.5 ps=1.5 $ cuts the pull-up in power-down
XSENSE_CGM sx_cgm ng     vss    vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.6 as=0.6 pd=4.6 ps=4.6 $ strong against the pull-up
XSTART_CGM pg     sx_cgm ng     vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.3 as=0.3 pd=2.6 ps=2.6 $ start-up device

* ----------------------------------------------------------------------
* VGS/R cell, falling current
* ----------------------------------------------------------------------
* XMPA holds its own VSG across XRVGS, so Ivgs = VSG/R. The pMOS form is
* used because the low-Vt pMOS VSG falls about -0.3 %/K, three times the
* slope of the nMOS VGS in this kit.

* XRVGS is two equal segments of the kit's fixed 1.41 um width, each with
* its own head, so the pair keeps the 27.6 kohm of the resistor it stands for.
XRVGS1 vdd rvgs vss sky130_fd_pr__res_high_po w=1.41 l=58.71 $ half of 27.6 kohm with its head, sets Ivgs to 20 uA
XRVGS2 rvgs gv  vss sky130_fd_pr__res_high_po w=1.41 l=58.71 $ matched to XRVGS1
XMPA   nd  gv  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=128 l=2 nf=8 ad=19.2 as=19.2 pd=160 ps=160 $ VSG reference, weak inversion for a steep slope
XMPF   nv  nd  gv  gv  sky130_fd_pr__pfet_01v8_lvt w=128 l=0.5 nf=32 ad=19.2 as=19.2 pd=160 ps=160 $ follower in its own well, so body effect leaves it headroom at ss_cold, wide so that nd keeps XMNM saturated at -40 C
XMND   nv  nv  vss vss sky130_fd_pr__nfet_01v8_lvt w=64 l=4 nf=4 ad=9.6 as=9.6 pd=80 ps=80 $ diode, low Vt and wide for headroom at ss_cold
XMNM   nd  nv  vss vss sky130_fd_pr__nfet_01v8_lvt w=64 l=4 nf=4 ad=9.6 as=9.6 pd=80 ps=80 $ 1:1 into XMPA
* Magic draws a MIM of at most 30 x 30 um, and LVS compares each unit's w
* and l, so the capacitor is four units. The model adds 0.15 um of edge to
* each side of every unit, so a unit is 24.93 um for the 5.03 pF of one
* 50 um plate.
XCVGS1 nd  vss sky130_fd_pr__cap_mim_m3_1 w=24.93 l=24.93 $ quarter of 5 pF, dominant pole of the cell loop
XCVGS2 nd  vss sky130_fd_pr__cap_mim_m3_1 w=24.93 l=24.93 $ quarter of 5 pF
XCVGS3 nd  vss sky130_fd_pr__cap_mim_m3_1 w=24.93 l=24.93 $ quarter of 5 pF
XCVGS4 nd  vss sky130_fd_pr__cap_mim_m3_1 w=24.93 l=24.93 $ quarter of 5 pF

* start-up
XPU_VGS    sx_vgs vss    pu_vgs vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.13 as=0.13 pd=1.5 ps=1.5 $ weak pull-up, below 1 uA
XPS_VGS    pu_vgs pd     vdd    vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.13 as=0.13 pd=1.5 ps=1.5 $ cuts the pull-up in power-down
XSENSE_VGS sx_vgs nv     vss    vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.2 as=1.2 pd=8.6 ps=8.6 $ strong against the pull-up
XSTART_VGS nd     sx_vgs nv     vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.3 as=0.3 pd=2.6 ps=2.6 $ start-up device

* ----------------------------------------------------------------------
* Plain constant-gm output for followers and CMFB
* ----------------------------------------------------------------------

XMPB   nbias pg  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=6 nf=2 ad=7.2 as=7.2 pd=60 ps=60 $ Icgm
XMNB   nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.2 as=1.2 pd=10 ps=10 $ 20 uA diode, mirrored by the sinks

* ----------------------------------------------------------------------
* Signed slope mix into nsum
* ----------------------------------------------------------------------
* Iref = Ivgs + (s/4)*(Icgm - Ivgs). Each unit of weight 1 adds Icgm/4
* from a pMOS copy of XMP2 and removes Ivgs/4 through an nMOS copy of XMND.
* The mirrors and copies of both cells are drawn long and wide for a local
* spread of Iref near 2 % (1 sigma). At code 4 the two Ivgs legs cancel in
* value but not in mismatch, so their copies matter as much as Icgm's.

* fixed Ivgs leg
* Ivgs is copied from XMND and turned round in a pMOS diode, since a copy
* of XMPA would see a VSD that moves with temperature.
XMNC   pcv  nv  vss vss sky130_fd_pr__nfet_01v8_lvt w=64 l=4 nf=4 ad=9.6 as=9.6 pd=80 ps=80 $ Ivgs
XMPCD  pcv  pcv vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=6 nf=2 ad=7.2 as=7.2 pd=60 ps=60 $ diode
XMPV   nsum pcv vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=6 nf=2 ad=7.2 as=7.2 pd=60 ps=60 $ Ivgs

* code inverters
XIP0 slopeb0 slope0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.3 as=0.3 pd=2.6 ps=2.6 $ static code inverter, minimum size
XIN0 slopeb0 slope0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.15 as=0.15 pd=1.6 ps=1.6 $ static code inverter, minimum size
XIP1 slopeb1 slope1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.3 as=0.3 pd=2.6 ps=2.6 $ static code inverter, minimum size
XIN1 slopeb1 slope1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.15 as=0.15 pd=1.6 ps=1.6 $ static code inverter, minimum size
XIP2 slopeb2 slope2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.3 as=0.3 pd=2.6 ps=2.6 $ static code inverter, minimum size
XIN2 slopeb2 slope2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.15 as=0.15 pd=1.6 ps=1.6 $ static code inverter, minimum size

* weight 1
XMPU0 pu0  pg      vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=6 nf=1 ad=3.6 as=3.6 pd=25.8 ps=25.8 $ Icgm/4
XMPS0 nsum slopeb0 pu0 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.6 as=0.6 pd=4.6 ps=4.6 $ switch
XMNS0 nsum slope0  nu0 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.6 as=0.6 pd=4.6 ps=4.6 $ switch
XMNU0 nu0  nv      vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=4 nf=1 ad=4.8 as=4.8 pd=33.2 ps=33.2 $ Ivgs/4

* weight 2
XMPU1 pu1  pg      vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=6 nf=1 ad=7.2 as=7.2 pd=49.8 ps=49.8 $ Icgm/2
XMPS1 nsum slopeb1 pu1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.2 as=1.2 pd=8.6 ps=8.6 $ switch
XMNS1 nsum slope1  nu1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.2 as=1.2 pd=8.6 ps=8.6 $ switch
XMNU1 nu1  nv      vss vss sky130_fd_pr__nfet_01v8_lvt w=32 l=4 nf=2 ad=4.8 as=4.8 pd=40 ps=40 $ Ivgs/2

* weight 4
XMPU2 pu2  pg      vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=6 nf=2 ad=7.2 as=7.2 pd=60 ps=60 $ Icgm
XMPS2 nsum slopeb2 pu2 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.2 as=1.2 pd=10 ps=10 $ switch
XMNS2 nsum slope2  nu2 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.2 as=1.2 pd=10 ps=10 $ switch
XMNU2 nu2  nv      vss vss sky130_fd_pr__nfet_01v8_lvt w=64 l=4 nf=4 ad=9.6 as=9.6 pd=80 ps=80 $ Ivgs

* ----------------------------------------------------------------------
* Output common-mode reference
* ----------------------------------------------------------------------
* Current-mode bandgap. The amplifier holds qa and qb equal, so each
* branch carries about VBE/R1 + VT*ln(24)/R0, and XP3 copies 13/16 of it
* into R3. VOCM = (13/16)*(R3/R1)*(VBE + (R1/R0)*VT*ln(24)) is a ratio
* of like resistors times junction voltages, so it does not follow the
* poly or MOS corner. Every resistor is a string of the same unit. R1 at
* qb is one unit short (below), which puts VOCM about 5 % above the
* formula taken with R1 at qa.

* junctions
XQ1    vss vss qa sky130_fd_pr__pnp_05v5_W3p40L3p40      $ unit emitter
XQ2    vss vss qe sky130_fd_pr__pnp_05v5_W3p40L3p40 m=24 mult=24 $ 24 emitters round XQ1, ln(24) for a small R3/R0

* R0, 2 units, sets the PTAT share
XR0_1    qb     r0_1   vss sky130_fd_pr__res_high_po w=0.69 l=62.5 $ 30 kohm unit
XR0_2    r0_1   qe     vss sky130_fd_pr__res_high_po w=0.69 l=62.5 $ 30 kohm unit

* R1 at qa, 15 units, sets the VBE share
XR1A_1   qa     r1a_1  vss sky130_fd_pr__res_high_po w=0.69 l=62.5 $ 30 kohm unit
XR1A_2   r1a_1  r1a_2  vss sky130_fd_pr__res_high_po w=0.69 l=62.5 $ 30 kohm unit
XR1A_3   r1a_2  r1a_3  vss sky130_fd_pr__res_high_po w=0.69 l=62.5 $ 30 kohm unit
XR1A_4   r1a_3  r1a_4  vss sky130_fd_pr__res_high_po w=0.69 l=62.5 $ 30 kohm unit
XR1A_5   r1a_4  r1a_5  vss sky130_fd_pr__res_high_po w=0.69 l=62.5 $ 30 kohm unit
XR1A_6   r1a_5  r1a_6  vss sky130_fd_pr__res_high_po w=0.69 l=62.5 $ 30 kohm unit
XR1A_7   r1a_6  r1a_7  vss sky130_fd_pr__res_high_po w=0.69 l=62.5 $ 30 kohm unit
XR1A_8   r1a_7  r1a_8  vss sky130_fd_pr__res_high_po w=0.69 l=62.5 $ 30 kohm unit
XR1A_9   r1a_8  r1a_9  vss sky130_fd_pr__res_high_po w=0.69 l=62.5 $ 30 kohm unit
XR1A_10  r1a_9  r1a_10 vss sky130_fd_pr__res_high_po w=0.69 l=62.5 $ 30 kohm unit
XR1A_11  r1a_10 r1a_11 vss sky130_fd_pr__res_high_po w=0.69 l=62.5 $ 30 kohm unit
XR1A_12  r1a_11 r1a_12 vss sky130_fd_pr__res_high_po w=0.69 l=62.5 $ 30 kohm unit
XR1A_13  r1a_12 r1a_13 vss sky130_fd_pr__res_high_po w=0.69 l=62.5 $ 30 kohm unit
XR1A_14  r1a_13 r1a_14 vss sky130_fd_pr__res_high_po w=0.69 l=62.5 $ 30 kohm unit
XR1A_15  r1a_14 vss    vss sky130_fd_pr__res_high_po w=0.69 l=62.5 $ 30 kohm unit

* R1 at qb, 14 units
* One unit short of R1 at qa. With both junctions off, qb then sits below
* qa at any current, so the amplifier can only raise the current and the
* cell has no second resting state between zero and the operating point.
XR1B_1   qb     r1b_1  vss sky130_fd_pr__res_high_po w=0.69 l=62.5 $ 30 kohm unit
XR1B_2   r1b_1  r1b_2  vss sky130_fd_pr__res_high_po w=0.69 l=62.5 $ 30 kohm unit
XR1B_3   r1b_2  r1b_3  vss sky130_fd_pr__res_high_po w=0.69 l=62.5 $ 30 kohm unit
XR1B_4   r1b_3  r1b_4  vss sky130_fd_pr__res_high_po w=0.69 l=62.5 $ 30 kohm unit
XR1B_5   r1b_4  r1b_5  vss sky130_fd_pr__res_high_po w=0.69 l=62.5 $ 30 kohm unit
XR1B_6   r1b_5  r1b_6  vss sky130_fd_pr__res_high_po w=0.69 l=62.5 $ 30 kohm unit
XR1B_7   r1b_6  r1b_7  vss sky130_fd_pr__res_high_po w=0.69 l=62.5 $ 30 kohm unit
XR1B_8   r1b_7  r1b_8  vss sky130_fd_pr__res_high_po w=0.69 l=62.5 $ 30 kohm unit
XR1B_9   r1b_8  r1b_9  vss sky130_fd_pr__res_high_po w=0.69 l=62.5 $ 30 kohm unit
XR1B_10  r1b_9  r1b_10 vss sky130_fd_pr__res_high_po w=0.69 l=62.5 $ 30 kohm unit
XR1B_11  r1b_10 r1b_11 vss sky130_fd_pr__res_high_po w=0.69 l=62.5 $ 30 kohm unit
XR1B_12  r1b_11 r1b_12 vss sky130_fd_pr__res_high_po w=0.69 l=62.5 $ 30 kohm unit
XR1B_13  r1b_12 r1b_13 vss sky130_fd_pr__res_high_po w=0.69 l=62.5 $ 30 kohm unit
XR1B_14  r1b_13 vss    vss sky130_fd_pr__res_high_po w=0.69 l=62.5 $ 30 kohm unit

* R3, 6 units, for 0.45 V
XR3_1    vocm   r3_1   vss sky130_fd_pr__res_high_po w=0.69 l=62.5 $ 30 kohm unit
XR3_2    r3_1   r3_2   vss sky130_fd_pr__res_high_po w=0.69 l=62.5 $ 30 kohm unit
XR3_3    r3_2   r3_3   vss sky130_fd_pr__res_high_po w=0.69 l=62.5 $ 30 kohm unit
XR3_4    r3_3   r3_4   vss sky130_fd_pr__res_high_po w=0.69 l=62.5 $ 30 kohm unit
XR3_5    r3_4   r3_5   vss sky130_fd_pr__res_high_po w=0.69 l=62.5 $ 30 kohm unit
XR3_6    r3_5   vss    vss sky130_fd_pr__res_high_po w=0.69 l=62.5 $ 30 kohm unit

* branch sources
* Low Vt for headroom at 1.62 V and -40 C. The copy into R3 must match the
* branches to a fraction of a percent, and the low-Vt pMOS matches worst
* in the kit, so the devices are long.
XP1    qa    refp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=16 nf=16 ad=2.4 as=2.4 pd=20 ps=20 $ 3 uA into qa
XP2    qb    refp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=16 nf=16 ad=2.4 as=2.4 pd=20 ps=20 $ 3 uA into qb
XP3    vocm  refp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=13 l=16 nf=13 ad=2.0 as=2.0 pd=16 ps=16 $ 13 of the 16 fingers, sets 0.45 V
* four units of 19.93 um, 3.22 pF as one 40 um plate
XCREF1 refp  vdd sky130_fd_pr__cap_mim_m3_1 w=19.93 l=19.93                               $ quarter of 3.2 pF, dominant pole of the reference loop
XCREF2 refp  vdd sky130_fd_pr__cap_mim_m3_1 w=19.93 l=19.93                               $ quarter of 3.2 pF
XCREF3 refp  vdd sky130_fd_pr__cap_mim_m3_1 w=19.93 l=19.93                               $ quarter of 3.2 pF
XCREF4 refp  vdd sky130_fd_pr__cap_mim_m3_1 w=19.93 l=19.93                               $ quarter of 3.2 pF

* amplifier, nMOS pair on qa and qb
* qa goes to the side that drives refp, so a rise of qa above qb pulls
* refp down and raises the current.
XPT    refn  refp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=16 nf=4 ad=0.6 as=0.6 pd=8 ps=8   $ quarter of a branch
XNTD   refn  refn vss vss sky130_fd_pr__nfet_01v8 w=32 l=4 nf=4 ad=4.8 as=4.8 pd=40 ps=40   $ diode, wide for a small VDSAT of XNT
XNT    reft  refn vss vss sky130_fd_pr__nfet_01v8 w=64 l=4 nf=8 ad=9.6 as=9.6 pd=80 ps=80   $ tail, half a branch, near weak inversion so it stays saturated under the pair at 1.62 V, 125 C and low poly
XNA    refp  qa   reft vss sky130_fd_pr__nfet_01v8_lvt w=32 l=4 nf=4 ad=4.8 as=4.8 pd=40 ps=40 $ low Vt for qa of 0.5 V at 125 C, area for 0.7 mV offset
XNB    refm  qb   reft vss sky130_fd_pr__nfet_01v8_lvt w=32 l=4 nf=4 ad=4.8 as=4.8 pd=40 ps=40 $ matched to XNA
XPMB   refm  refm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=16 nf=4 ad=0.6 as=0.6 pd=8 ps=8   $ diode at the current density of XP1, so refp rests at its own gate level
XPMA   refp  refm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=16 nf=4 ad=0.6 as=0.6 pd=8 ps=8   $ matched to XPMB

* start-up
* While qa sits at zero, xsense_ref is off and the weak pull-up holds
* sx_ref high, so xstart_ref pulls refp down. Once qa rises, xsense_ref
* pulls sx_ref to ground and xstart_ref is cut off.
XPU_REF    sx_ref vss    pu_ref vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.13 as=0.13 pd=1.5 ps=1.5 $ weak pull-up, below 1 uA
XPS_REF    pu_ref pd     vdd    vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.13 as=0.13 pd=1.5 ps=1.5 $ cuts the pull-up in power-down
XSENSE_REF sx_ref qa     vss    vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.6 as=0.6 pd=4.6 ps=4.6 $ trips near 0.3 V on qa
XSTART_REF refp   sx_ref vss    vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.3 as=0.3 pd=2.6 ps=2.6 $ start-up device, long for a pull of a few uA

* output filter
XCOCM  vocm vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF, filters the reference

* ----------------------------------------------------------------------
* Power-down
* ----------------------------------------------------------------------
* Every switch sits on a gate or bias node. Off, each leaks into the node
* it guards, so the clamps on the high-impedance nodes nd and refp are
* long. gv is left to XRVGS, which pulls it to vdd once XMPA is off,
* because a clamp there would hold XMPF at full VDS and leak through it.

* complement for the pMOS clamps here and in bunta_cmfb
XIPD pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.3 as=0.3 pd=2.6 ps=2.6 $ static inverter, minimum size
XIND pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.15 as=0.15 pd=1.6 ps=1.6 $ static inverter, minimum size

* pMOS gates and the VSG/R loop to vdd
XOFF_PG   pg   pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.3 as=0.3 pd=2.6 ps=2.6 $ lifts 12 pF of mirror gates in well under 1 us, leak far below the 20 uA diode
XOFF_ND   nd   pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.13 as=0.13 pd=1.5 ps=1.5 $ long, since nd is the high-impedance node of the VSG/R loop
XOFF_REFP refp pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.13 as=0.13 pd=1.5 ps=1.5 $ long, so its leakage into the amplifier output leaves VOCM unmoved

* nMOS gates and the outputs to vss
XOFF_NG    ng    pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.3 as=0.3 pd=2.6 ps=2.6 $ diode node, leak far below its 20 uA
XOFF_NV    nv    pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.3 as=0.3 pd=2.6 ps=2.6 $ diode node, leak far below its 20 uA
XOFF_NBIAS nbias pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.3 as=0.3 pd=2.6 ps=2.6 $ follower sinks and CMFB bias off
XOFF_NSUM  nsum  pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.3 as=0.3 pd=2.6 ps=2.6 $ tail DAC off, about 4 pF of gates

* start-up devices held off
XOFF_SXC sx_cgm pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.13 as=0.13 pd=1.5 ps=1.5 $ long, so its leak stays far below the pull-up
XOFF_SXV sx_vgs pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.13 as=0.13 pd=1.5 ps=1.5 $ long, so its leak stays far below the pull-up
XOFF_SXR sx_ref pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.13 as=0.13 pd=1.5 ps=1.5 $ long, so its leak stays far below the pull-up

.ends bunta_bias
