* ----------------------------------------------------------------------
* bunta.spice  stand-in die with a known replica current
* ----------------------------------------------------------------------
* The replica sinks 12.5 uA x (4 + mag) at slope code 4, as the 4-unit
* fixed part and binary bits of bunta_tail do, and moves 3 % per slope
* step, so R0 is 87.5 uA and magnitude code 2 (75.0 uA) lies nearest
* 78.125 uA.

.subckt bunta inp inn outp outn mag0 mag1 mag2 slope0 slope1 slope2 pd ibtest vdd vss

bsink ibtest vss i = 12.5e-6 * (4 + (v(mag0) + 2*v(mag1) + 4*v(mag2))/v(vdd))
+                * (1 + 0.03*((v(slope0) + 2*v(slope1) + 4*v(slope2))/v(vdd) - 4))

rinp  inp    vss 1meg $ holds the open input at 0 V
rinn  inn    vss 1meg $ holds the open input at 0 V
routp outp   vss 1meg $ holds the open output at 0 V
routn outn   vss 1meg $ holds the open output at 0 V

.ends bunta
