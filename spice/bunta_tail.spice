* ----------------------------------------------------------------------
* bunta_tail.spice  magnitude DAC for the input-pair tail and its replica
* ----------------------------------------------------------------------

.subckt bunta_tail mag0 mag1 mag2 nsum tail1 ibtest vdd vss

* ----------------------------------------------------------------------
* Reference diode
* ----------------------------------------------------------------------
* The DAC is a fixed part of 4 units and binary bits of 1, 2 and 4
* units, so the codes run from 4 to 11 units. A unit is 32 fingers of
* 2.5/0.5 um at about 20 times the diode current. A typical die trims to
* code 2, and some code comes within half a step of 2.5 mA for any R0
* from 47.6 to 156 uA, a span wide enough for the poly-crossing dies with
* 3 sigma of mismatch and about 10 % to spare at each end.

XMREF nsum nsum vss vss sky130_fd_pr__nfet_01v8 w=3.75 l=0.5 nf=1 ad=1.1 as=1.1 pd=8.6 ps=8.6 $ sets the unit to 0.4 mA at 20 uA, wide for its higher VDS

* ----------------------------------------------------------------------
* Code inverters and gate switches
* ----------------------------------------------------------------------
* The switched units are turned on and off at the gate, so no switch sits
* in the 0.25 V that tail1 has to spare at ss_hot.

XIP0 magb0 mag0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.3 as=0.3 pd=2.6 ps=2.6 $ static code inverter, minimum size
XIN0 magb0 mag0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.15 as=0.15 pd=1.6 ps=1.6 $ static code inverter, minimum size
XIP1 magb1 mag1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.3 as=0.3 pd=2.6 ps=2.6 $ static code inverter, minimum size
XIN1 magb1 mag1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.15 as=0.15 pd=1.6 ps=1.6 $ static code inverter, minimum size
XIP2 magb2 mag2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.3 as=0.3 pd=2.6 ps=2.6 $ static code inverter, minimum size
XIN2 magb2 mag2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.15 as=0.15 pd=1.6 ps=1.6 $ static code inverter, minimum size

XPASS0 nsum mag0  gate0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.3 as=0.3 pd=2.6 ps=2.6 $ passes nsum when set
XOFF0  gate0 magb0 vss  vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.3 as=0.3 pd=2.6 ps=2.6 $ grounds the gate when clear
XPASS1 nsum mag1  gate1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.3 as=0.3 pd=2.6 ps=2.6 $ passes nsum when set
XOFF1  gate1 magb1 vss  vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.3 as=0.3 pd=2.6 ps=2.6 $ grounds the gate when clear
XPASS2 nsum mag2  gate2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.3 as=0.3 pd=2.6 ps=2.6 $ passes nsum when set
XOFF2  gate2 magb2 vss  vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.3 as=0.3 pd=2.6 ps=2.6 $ grounds the gate when clear

* ----------------------------------------------------------------------
* Tail of the input pair
* ----------------------------------------------------------------------

XMFIXED tail1 nsum  vss vss sky130_fd_pr__nfet_01v8 w=10  l=0.5 nf=4 ad=1.5  as=1.5  pd=12  ps=12  m=32 mult=32 $ 4 units, 32 copies of XRFIXED
XMBIT0  tail1 gate0 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 nf=1 ad=0.73 as=0.73 pd=6.1 ps=6.1 m=32 mult=32 $ 1 unit, 32 copies of XRBIT0
XMBIT1  tail1 gate1 vss vss sky130_fd_pr__nfet_01v8 w=5   l=0.5 nf=2 ad=0.75 as=0.75 pd=6   ps=6   m=32 mult=32 $ 2 units, 32 copies of XRBIT1
XMBIT2  tail1 gate2 vss vss sky130_fd_pr__nfet_01v8 w=10  l=0.5 nf=4 ad=1.5  as=1.5  pd=12  ps=12  m=32 mult=32 $ 4 units, 32 copies of XRBIT2

* ----------------------------------------------------------------------
* Replica for the tester, 1/32 of the tail
* ----------------------------------------------------------------------
* Each tail device is 32 copies of its replica device, fingers of
* 2.5/0.5 um throughout. The kit shifts the corner threshold with the
* width of the whole instance, not of a finger, so the copies repeat
* the replica instance and do not merge into one device of more fingers.
* mult scales the mismatch draw to the area of the copies.

XRFIXED rdrain nsum  vss vss sky130_fd_pr__nfet_01v8 w=10  l=0.5 nf=4 ad=1.5  as=1.5  pd=12  ps=12  $ 4 fingers, 1/32 of XMFIXED
XRBIT0  rdrain gate0 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 nf=1 ad=0.73 as=0.73 pd=6.1 ps=6.1 $ 1 finger, 1/32 of XMBIT0
XRBIT1  rdrain gate1 vss vss sky130_fd_pr__nfet_01v8 w=5   l=0.5 nf=2 ad=0.75 as=0.75 pd=6   ps=6   $ 2 fingers, 1/32 of XMBIT1
XRBIT2  rdrain gate2 vss vss sky130_fd_pr__nfet_01v8 w=10  l=0.5 nf=4 ad=1.5  as=1.5  pd=12  ps=12  $ 4 fingers, 1/32 of XMBIT2

* ----------------------------------------------------------------------
* Replica cascode
* ----------------------------------------------------------------------
* XRCASC holds rdrain near tail1 whatever the tester voltage, so the
* replica sees the VDS of the tail. Its gate sits one VGS above tail1 on
* XRLEVEL, which runs at the density that XRCASC has at a reading of
* about 100 uA, within the codes' range. XRLEVEL returns its 4 uA (2 to
* 8 uA over the corners) into tail1, 0.2 % of the tail.

XRCASC  ibtest  cgate   rdrain vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 nf=1 ad=0.73 as=0.73 pd=6.1 ps=6.1 m=24 mult=24 $ 24 copies of XRLEVEL
XRLEVEL cgate   cgate   tail1  vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 nf=1 ad=0.73 as=0.73 pd=6.1 ps=6.1 $ level shift of one VGS at 4 uA
XRSINK  cmirror nsum    vss    vss sky130_fd_pr__nfet_01v8 w=0.93 l=0.5 nf=1 ad=0.3 as=0.3 pd=2.8 ps=2.8 $ a fifth of the XMREF current at tt, 4 uA
XRDIODE cmirror cmirror vdd    vdd sky130_fd_pr__pfet_01v8 w=16  l=2   nf=1 ad=4.8  as=4.8  pd=32.6 ps=32.6 $ wide for a small VSG and VDSAT at 4 uA, matched to XRFEED
XRFEED  cgate   cmirror vdd    vdd sky130_fd_pr__pfet_01v8 w=16  l=2   nf=1 ad=4.8  as=4.8  pd=32.6 ps=32.6 $ 1:1, feeds XRLEVEL, wide so it keeps 0.1 V of margin at the trim (4/2 um went into triode on the fast die)

.ends bunta_tail
