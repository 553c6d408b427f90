* ----------------------------------------------------------------------
* bunta.spice  BUNTA transimpedance amplifier, top level
* ----------------------------------------------------------------------

.subckt bunta inp inn outp outn mag0 mag1 mag2 slope0 slope1 slope2 ibtest vdd vss

xcore     inp inn inp inn d1p d1n tail1 g2p g2n ptail outp outn vdd vss bunta_core
xfollower d1p d1n g2p g2n nbias vdd vss                         bunta_follower
xcmfb     outp outn vocm ptail nbias vdd vss                    bunta_cmfb
xbias     slope0 slope1 slope2 nsum nbias vocm vdd vss          bunta_bias
xtail     mag0 mag1 mag2 nsum tail1 ibtest vdd vss              bunta_tail

* ----------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------
* Stand-ins for the routing of the long nets until the core is drawn.

cwire_inp  inp  vss 50f
cwire_inn  inn  vss 50f
cwire_d1p  d1p  vss 20f
cwire_d1n  d1n  vss 20f
cwire_outp outp vss 30f
cwire_outn outn vss 30f

.ends bunta
