* BUNTA start-up from supply ramps after trim
* ----------------------------------------------------------------------
* startup.sp  bias, tail and output settling from 0 V
* ----------------------------------------------------------------------

* leaf cells, then the level that joins them
.include spice/bunta_core.spice
.include spice/bunta_follower.spice
.include spice/bunta_cmfb.spice
.include spice/bunta_bias.spice
.include spice/bunta_tail.spice
.include spice/bunta.spice
.include benches/fixture.inc
xbunta inp inn outp outn mag0 mag1 mag2 slope0 slope1 slope2 pd ibtest vdd 0 bunta

* no light
iph inp sub dc 0

.include benches/slope_table.inc
.include benches/trim.inc
.include benches/running.inc

* ----------------------------------------------------------------------
* Supply ramps from 0 V
* ----------------------------------------------------------------------
* The code pins follow v(vdd), so they ramp with the supply. The runs
* start from an op at 0 V and never use uic, because uic would take the
* nodesets as initial conditions and start the cells in their running
* state. Settling counts from the end of the ramp.

.control
save v(vdd) v(outp) v(outn) v(xbunta.d1p) v(xbunta.d1n)
save v(xbunta.xbias.rs) v(xbunta.xbias.gv) v(xbunta.vocm)

alter vsupply dc = 0
alter @vsupply[pwl] = [ 0 0 1e-6 $vcorner ]
set plot_before = $curplot
tran 10n 21e-6 0 20e-9
strcmp plot_same $curplot $plot_before
if $plot_same = 0
  echo "Error: the 1us ramp did not run"
  quit 1
end
set settle_name = "1us"
set settle_from = 1e-6
set settle_stop = 21e-6
.endc
.include benches/settle.inc

.control
set settle_fast = $settle_result
alter @vsupply[pwl] = [ 0 0 1e-3 $vcorner ]
set plot_before = $curplot
tran 10n 1.02e-3 0 100e-9
strcmp plot_same $curplot $plot_before
if $plot_same = 0
  echo "Error: the 1ms ramp did not run"
  quit 1
end
set settle_name = "1ms"
set settle_from = 1e-3
set settle_stop = 1.02e-3
.endc
.include benches/settle.inc

* ----------------------------------------------------------------------
* Figure
* ----------------------------------------------------------------------

.control
let settle_worst = max($settle_fast, $settle_result)
echo "settle_us = $&settle_worst"
.endc
.end
