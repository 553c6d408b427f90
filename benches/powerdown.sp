* BUNTA power-down and wake-up after trim
* ----------------------------------------------------------------------
* powerdown.sp  supply current and outputs with pd high, then release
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
* Power-up, power-down and release
* ----------------------------------------------------------------------
* The supply ramps from 0 V over 1 us with pd low, pd is asserted once
* the macro runs, and its current and outputs are read over the last
* 2 us before the release. The release is the only start-up that needs
* the VSG/R cell's start-up device, because nd starts at vdd.

.control
set pd_on      = 12e-6
set pd_window  = 22e-6
set pd_release = 24e-6
set pd_stop    = 39e-6

save v(vdd) v(outp) v(outn) v(xbunta.d1p) v(xbunta.d1n)
save v(xbunta.xbias.rs) v(xbunta.xbias.gv) v(xbunta.vocm) i(vsupply)

alter vsupply dc = 0
alter @vsupply[pwl] = [ 0 0 1e-6 $vcorner ]
let pd_edge = $pd_on + 10e-9
let release_edge = $pd_release + 10e-9
alter @vpdctl[pwl] = [ 0 0 $pd_on 0 $&pd_edge 1 $pd_release 1 $&release_edge 0 ]
set plot_before = $curplot
tran 10n $pd_stop 0 20e-9
strcmp plot_same $curplot $plot_before
if $plot_same = 0
  echo "Error: the power-down run did not run"
  quit 1
end

* current and outputs with pd high
let pd_mean = 1e99
meas tran pd_mean avg i(vsupply) from=$pd_window to=$pd_release
if pd_mean > 1e98
  echo "Error: the measure pd_mean failed"
  quit 1
end
* Both extremes of each output, so that a level below vss counts too.
let pd_outp_max = 1e99
let pd_outp_min = 1e99
let pd_outn_max = 1e99
let pd_outn_min = 1e99
meas tran pd_outp_max max v(outp) from=$pd_window to=$pd_release
meas tran pd_outp_min min v(outp) from=$pd_window to=$pd_release
meas tran pd_outn_max max v(outn) from=$pd_window to=$pd_release
meas tran pd_outn_min min v(outn) from=$pd_window to=$pd_release
if pd_outp_max > 1e98 or pd_outp_min > 1e98 or pd_outn_max > 1e98 or pd_outn_min > 1e98
  echo "Error: the output measures with pd high failed"
  quit 1
end
let pd_idd_ua = -pd_mean*1e6
let pd_output_v = max(max(abs(pd_outp_max), abs(pd_outp_min)), max(abs(pd_outn_max), abs(pd_outn_min)))
echo "pd_idd_ua = $&pd_idd_ua"
echo "pd_output_v = $&pd_output_v"

set settle_name = "wake"
set settle_from = $pd_release
set settle_stop = $pd_stop
.endc
.include benches/settle.inc

* ----------------------------------------------------------------------
* Figure
* ----------------------------------------------------------------------

.control
echo "wake_up_us = $settle_result"
.endc
.end
