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
* Estimated wire loads of the core
* ----------------------------------------------------------------------
* Stand-ins for the core's own routing, as extracted from the drawn core
* and rounded. The configuration sets core_wires, 1 while the core is
* simulated from its schematic and 0 once its extracted netlist carries
* the drawn wires.

cwire_inp   inp   vss {55f*core_wires}
cwire_inn   inn   vss {55f*core_wires}
cwire_d1p   d1p   vss {110f*core_wires}
cwire_d1n   d1n   vss {110f*core_wires}
cwire_g2p   g2p   vss {25f*core_wires}
cwire_g2n   g2n   vss {25f*core_wires}
cwire_tail1 tail1 vss {165f*core_wires}
cwire_ptail ptail vss {30f*core_wires}
cwire_outp  outp  vss {50f*core_wires}
cwire_outn  outn  vss {50f*core_wires}

.ends bunta
