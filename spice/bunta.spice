* ----------------------------------------------------------------------
* bunta.spice  BUNTA transimpedance amplifier, top level
* ----------------------------------------------------------------------

.subckt bunta inp inn outp outn mag0 mag1 mag2 slope0 slope1 slope2 pd ibtest vdd vss

xcore     inp inn inp inn d1p d1n tail1 g2p g2n ptail outp outn vdd vss bunta_core
xfollower d1p d1n g2p g2n nbias vdd vss                         bunta_follower
xcmfb     outp outn vocm ptail nbias pd pdb vdd vss             bunta_cmfb
xbias     slope0 slope1 slope2 pd pdb nsum nbias vocm vdd vss   bunta_bias
xtail     mag0 mag1 mag2 nsum tail1 ibtest vdd vss              bunta_tail

* wires
xwires inp inn d1p d1n g2p g2n tail1 ptail outp outn vss bunta_wires

.ends bunta

* ----------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------
* Routes between the cells are not drawn yet and are estimated in every
* configuration, as 100 to 200 um of metal2. The core's own wires are
* its extracted capacitances, rounded, with the couplings that act across
* a gain kept as couplings and the rest taken to vss. They are scaled by
* core_wires, which each configuration sets, 1 while the core is
* simulated from its schematic and 0 once its extracted netlist carries
* the drawn wires.

.subckt bunta_wires inp inn d1p d1n g2p g2n tail1 ptail outp outn vss

* routes between the cells
croute_inp   inp   vss 20f
croute_inn   inn   vss 20f
croute_d1p   d1p   vss 10f
croute_d1n   d1n   vss 10f
croute_g2p   g2p   vss 10f
croute_g2n   g2n   vss 10f
croute_tail1 tail1 vss 10f
croute_ptail ptail vss 10f
croute_outp  outp  vss 20f
croute_outn  outn  vss 20f

* core, to ground and common-mode nodes
cwire_inp    inp   vss   {32f*core_wires}
cwire_inn    inn   vss   {32f*core_wires}
cwire_d1p    d1p   vss   {7f*core_wires}
cwire_d1n    d1n   vss   {7f*core_wires}
cwire_d1pt   d1p   tail1 {67f*core_wires}
cwire_d1nt   d1n   tail1 {67f*core_wires}
cwire_g2p    g2p   vss   {20f*core_wires}
cwire_g2n    g2n   vss   {20f*core_wires}
cwire_tail1  tail1 vss   {37f*core_wires}
cwire_ptail  ptail vss   {32f*core_wires}
cwire_outp   outp  vss   {39f*core_wires}
cwire_outn   outn  vss   {39f*core_wires}

* core, couplings between signal nets
cwire_in     inp   inn   {15f*core_wires}
cwire_d1     d1p   d1n   {18f*core_wires}
cwire_out    outp  outn  {6f*core_wires}
cwire_fbp    d1p   inp   {8f*core_wires}
cwire_fbn    d1n   inn   {8f*core_wires}
cwire_crossp d1n   inp   {4f*core_wires}
cwire_crossn d1p   inn   {4f*core_wires}
cwire_m2a    g2p   outn  {7f*core_wires}
cwire_m2b    g2n   outp  {7f*core_wires}

.ends bunta_wires
