* ----------------------------------------------------------------------
* bunta_follower.spice  level-shifting source followers and their sinks
* ----------------------------------------------------------------------

.subckt bunta_follower d1p d1n g2p g2n nbias vdd vss

* followers
XMFa vdd d1p g2p vss sky130_fd_pr__nfet_01v8_lvt w=120 l=0.5 nf=12 ad=17.4 as=17.4 pd=144 ps=144 $ low Vt and wide, so g2 sits high enough for M2b under signal at ff, high poly, 1.62 V, 125 C
XMFb vdd d1n g2n vss sky130_fd_pr__nfet_01v8_lvt w=120 l=0.5 nf=12 ad=17.4 as=17.4 pd=144 ps=144 $ matched to MFa

* sinks, 18 units of the 20 uA nbias diode each
XMSa g2p nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 m=18 mult=18 ad=1.2 as=1.2 pd=10 ps=10 $ 360 uA, Vov 0.14 V
XMSb g2n nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 m=18 mult=18 ad=1.2 as=1.2 pd=10 ps=10 $ 360 uA, Vov 0.14 V

.ends bunta_follower
