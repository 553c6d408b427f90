* BUNTA core wiring symmetry from its port capacitances
* ----------------------------------------------------------------------
* symmetry.sp  capacitance difference of each matched net pair
* ----------------------------------------------------------------------
* The core alone, every port held at its operating level. The devices
* are nominal, so the two halves differ only in their wiring.

.include spice/bunta_core.spice

* ----------------------------------------------------------------------
* Operating levels
* ----------------------------------------------------------------------
* Levels of the trimmed circuit at tt. The inputs, feedback ends and
* drains share one level, since RF carries no current, and they and
* ptail follow the supply.

.param level_drain = {vdd - 0.30}
.param level_ptail = {vdd - 0.65}
.param level_tail1 = 0.64
.param level_g2    = 0.77
.param level_out   = 0.45

vvdd   vdd   0 {vdd}
vinp   inp   0 dc {level_drain} ac 0
vinn   inn   0 dc {level_drain} ac 0
vfbp   fbp   0 dc {level_drain} ac 0
vfbn   fbn   0 dc {level_drain} ac 0
vd1p   d1p   0 dc {level_drain} ac 0
vd1n   d1n   0 dc {level_drain} ac 0
vtail1 tail1 0 dc {level_tail1} ac 0
vg2p   g2p   0 dc {level_g2}    ac 0
vg2n   g2n   0 dc {level_g2}    ac 0
vptail ptail 0 dc {level_ptail} ac 0
voutp  outp  0 dc {level_out}   ac 0
voutn  outn  0 dc {level_out}   ac 0

xcore inp inn fbp fbn d1p d1n tail1 g2p g2n ptail outp outn vdd 0 bunta_core

* ----------------------------------------------------------------------
* Matched pairs
* ----------------------------------------------------------------------

.control
set cap_pairs = ( in fb d1 g2 out )
set cap_frequency = 1meg
.endc

.include benches/capacitance.inc

.end
