* ----------------------------------------------------------------------
* bunta_tail.spice  magnitude DAC for the input-pair tail and its replica
* ----------------------------------------------------------------------

.subckt bunta_tail mag0 mag1 mag2 nsum tail1 ibtest vdd vss

* ----------------------------------------------------------------------
* Reference diode
* ----------------------------------------------------------------------
* One unit of the DAC carries 12.5 times the diode current, so
* I1 = 12.5*Iref*(7 + m).

XMREF nsum nsum vss vss sky130_fd_pr__nfet_01v8 w=2.9 l=0.5 nf=1 ad=0.9 as=0.9 pd=6.4 ps=6.4 $ wider than a unit/12.5, since it runs at twice the VDS of the tail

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

XMFIXED tail1 nsum  vss vss sky130_fd_pr__nfet_01v8 w=210 l=0.5 nf=28 ad=31.5 as=31.5 pd=252 ps=252 $ 7 units, 1.75 mA
XMBIT0  tail1 gate0 vss vss sky130_fd_pr__nfet_01v8 w=30  l=0.5 nf=4  ad=4.5  as=4.5  pd=36  ps=36  $ 1 unit, 0.25 mA
XMBIT1  tail1 gate1 vss vss sky130_fd_pr__nfet_01v8 w=60  l=0.5 nf=8  ad=9.0  as=9.0  pd=72  ps=72  $ 2 units
XMBIT2  tail1 gate2 vss vss sky130_fd_pr__nfet_01v8 w=120 l=0.5 nf=16 ad=18.0 as=18.0 pd=144 ps=144 $ 4 units

* ----------------------------------------------------------------------
* Replica for the tester, 1/32 of the tail
* ----------------------------------------------------------------------

XRFIXED ibtest nsum  vss vss sky130_fd_pr__nfet_01v8 w=6.56 l=0.5 nf=1 ad=1.9 as=1.9 pd=14.2 ps=14.2 $ 7/32 unit
XRBIT0  ibtest gate0 vss vss sky130_fd_pr__nfet_01v8 w=0.94 l=0.5 nf=1 ad=0.3 as=0.3 pd=2.8  ps=2.8  $ 1/32 unit
XRBIT1  ibtest gate1 vss vss sky130_fd_pr__nfet_01v8 w=1.88 l=0.5 nf=1 ad=0.6 as=0.6 pd=4.6  ps=4.6  $ 2/32 unit
XRBIT2  ibtest gate2 vss vss sky130_fd_pr__nfet_01v8 w=3.75 l=0.5 nf=1 ad=1.1 as=1.1 pd=8.4  ps=8.4  $ 4/32 unit

.ends bunta_tail
