* ----------------------------------------------------------------------
* extracted.spice  core wire loads from the extracted layout
* ----------------------------------------------------------------------

.param core_wires = 0
