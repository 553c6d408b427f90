* ----------------------------------------------------------------------
* schematic.spice  core wire loads estimated, core from its schematic
* ----------------------------------------------------------------------

.param core_wires = 1
