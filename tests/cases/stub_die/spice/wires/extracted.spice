* ----------------------------------------------------------------------
* extracted.spice  wire-load parameter for the stand-in die
* ----------------------------------------------------------------------
* The stand-in bunta has no wire loads and reads no parameter.

.param core_wires = 0
