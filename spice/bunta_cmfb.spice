* ----------------------------------------------------------------------
* bunta_cmfb.spice  output common-mode feedback for the second stage
* ----------------------------------------------------------------------

.subckt bunta_cmfb outp outn vocm ptail nbias pd pdb vdd vss

* ----------------------------------------------------------------------
* Output sense
* ----------------------------------------------------------------------

XRSa outp cm vss sky130_fd_pr__res_high_po w=0.69 l=100 $ 47 kohm, 2.5 % load on RL
XRSb outn cm vss sky130_fd_pr__res_high_po w=0.69 l=100 $ matched to RSa

* ----------------------------------------------------------------------
* Error amplifier
* ----------------------------------------------------------------------

* tail bias from nbias
XMB1 pb nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.2 as=1.2 pd=10 ps=10 $ 20 uA, nbias unit
XMB2 pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.2 as=1.2 pd=10 ps=10 $ diode
XMB3 ts pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.2 as=1.2 pd=8.6 ps=8.6 $ 10 uA tail, low gm sets a small Cc

* low-Vt pMOS pair, inputs near 0.45 V
* The low Vt keeps ts low enough for the tail XMB3 to stay saturated at
* 1.62 V and -40 C.
* The sensed level goes to the output side, so a high output lowers vctl.
XMA ota vocm ts ts sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.2 as=1.2 pd=10 ps=10 $ 5 uA a side
XMB vctl cm ts ts sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.2 as=1.2 pd=10 ps=10 $ matched to MA

* mirror load
XMLa ota ota vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 nf=4 ad=2.4 as=2.4 pd=20 ps=20 $ 5 uA diode, low Vt and wide so ota sits well under the low-Vt pair at ff and 125 C
XMLb vctl ota vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 nf=4 ad=2.4 as=2.4 pd=20 ps=20 $ matched to MLa

* dominant pole
* Four units, since Magic draws a MIM of at most 30 x 30 um and LVS
* compares each unit's size. With the 0.15 um of edge that the model adds
* to each side, four of 18.93 um give the 2.91 pF of one 38 um plate.
XCC1 vctl vss sky130_fd_pr__cap_mim_m3_1 w=18.93 l=18.93 $ quarter of 2.9 pF, loop crossover near 30 MHz
XCC2 vctl vss sky130_fd_pr__cap_mim_m3_1 w=18.93 l=18.93 $ quarter of 2.9 pF
XCC3 vctl vss sky130_fd_pr__cap_mim_m3_1 w=18.93 l=18.93 $ quarter of 2.9 pF
XCC4 vctl vss sky130_fd_pr__cap_mim_m3_1 w=18.93 l=18.93 $ quarter of 2.9 pF

* ----------------------------------------------------------------------
* Drive of the stage-2 tail
* ----------------------------------------------------------------------

* vctl sets the current of a pMOS diode that the tail M7 mirrors 10:1
XMC ptail vctl vss vss sky130_fd_pr__nfet_01v8_lvt w=96 l=0.5 nf=16 ad=14 as=14 pd=120 ps=120 $ 78 uA, low Vt so vctl stays under the pair at 125 C
XMD ptail ptail vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.5 nf=4 ad=3.5 as=3.5 pd=30 ps=30 $ 1/10 of M7

* ----------------------------------------------------------------------
* Power-down
* ----------------------------------------------------------------------
* M7 is turned off at its gate, so the outputs fall to vss through RL.

XOFF_PTAIL ptail pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.3 as=0.3 pd=2.6 ps=2.6 $ lifts 1.2 pF of M7 gate, leak far below the 78 uA diode
XOFF_VCTL  vctl  pd  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.13 as=0.13 pd=1.5 ps=1.5 $ long, since vctl is the high-impedance amplifier output

.ends bunta_cmfb
