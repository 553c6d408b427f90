* BUNTA supply current after trim
* ----------------------------------------------------------------------
* supply.sp  idle supply current after a power-up from 0 V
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
* Power-up from 0 V
* ----------------------------------------------------------------------
* The supply and the code pins ramp from 0 V over 1 us, and the mean
* current is taken over the last microsecond of the run. An operating
* point could land with a bias cell off and still pass, so the run is
* refused unless every running level has settled before that window.
* The replica current comes from the tester, so it is not in vsupply.

.control
set idle_from = 11e-6
set idle_stop = 12e-6

save v(vdd) v(outp) v(outn) v(xbunta.d1p) v(xbunta.d1n)
save v(xbunta.xbias.rs) v(xbunta.xbias.gv) v(xbunta.vocm) i(vsupply)

alter vsupply dc = 0
alter @vsupply[pwl] = [ 0 0 1e-6 $vcorner ]
set plot_before = $curplot
tran 10n $idle_stop 0 20e-9
strcmp plot_same $curplot $plot_before
if $plot_same = 0
  echo "Error: the power-up run did not run"
  quit 1
end

set settle_name = "power_up"
set settle_from = 1e-6
set settle_stop = $idle_stop
.endc
.include benches/settle.inc

.control
let settled_at = 1e-6 + $settle_result*1e-6
if settled_at > $idle_from
  echo "Error: the circuit is not in its running state by $idle_from s, so its current is not the idle current"
  quit 1
end

* mean current
* A failed meas leaves the vector as it was, so it starts as a sentinel.
let supply_mean = 1e99
meas tran supply_mean avg i(vsupply) from=$idle_from to=$idle_stop
if supply_mean > 1e98
  echo "Error: the measure supply_mean failed"
  quit 1
end

* figures
let idd_ma = -supply_mean*1e3
let ocm_end = (v(outp)[length(time) - 1] + v(outn)[length(time) - 1])/2
echo "idd_ma = $&idd_ma"
echo "ocm_end_v = $&ocm_end"
.endc
.end
