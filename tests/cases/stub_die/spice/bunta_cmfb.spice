* ----------------------------------------------------------------------
* bunta_cmfb.spice  empty leaf for the stand-in die
* ----------------------------------------------------------------------
* The stand-in bunta instantiates no leaf cell.
