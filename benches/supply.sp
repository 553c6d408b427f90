* BUNTA supply current after trim
* ----------------------------------------------------------------------
* supply.sp  mean supply current over 1 us without light
* ----------------------------------------------------------------------

* leaf cells, then the level that joins them
.include spice/bunta_core.spice
.include spice/bunta_follower.spice
.include spice/bunta_cmfb.spice
.include spice/bunta_bias.spice
.include spice/bunta_tail.spice
.include spice/bunta.spice
.include benches/fixture.inc
xbunta inp inn outp outn mag0 mag1 mag2 slope0 slope1 slope2 ibtest vdd 0 bunta

* no light
iph inp sub dc 0

.include benches/slope_table.inc
.include benches/trim.inc

.control

* ----------------------------------------------------------------------
* Idle supply current
* ----------------------------------------------------------------------
* The transient starts from the trimmed operating point. The replica
* current comes from the tester, so it is not in vsupply.

* A failed analysis leaves the previous plot current, and a failed let or
* meas leaves the vector as it was, so every figure starts as a sentinel.
save i(vsupply) v(outp) v(outn)
set plot_before = $curplot
tran 1n 1u 0 10n
strcmp plot_same $curplot $plot_before
if $plot_same = 0
  echo "Error: the transient did not run"
  quit 1
end
if time[length(time) - 1] < 0.999u
  echo "Error: the transient stopped short of 1 us"
  quit 1
end

* mean current
let supply_mean = 1e99
meas tran supply_mean avg i(vsupply) from=0 to=1u
if supply_mean > 1e98
  echo "Error: the measure supply_mean failed"
  quit 1
end

* figures
let idd_ma = -supply_mean*1e3
let ocm_end = 1e99
let ocm_end = (v(outp)[length(time) - 1] + v(outn)[length(time) - 1])/2
if ocm_end > 1e98
  echo "Error: the output common mode could not be computed"
  quit 1
end

echo "idd_ma = $&idd_ma"
echo "ocm_end_v = $&ocm_end"
.endc
.end
