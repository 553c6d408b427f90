* BUNTA transimpedance and bandwidth after trim
* ----------------------------------------------------------------------
* ac.sp  transimpedance, bandwidth and output level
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

* photocurrent out of the signal input
iph inp sub dc 0 ac 1

.include benches/slope_table.inc
.include benches/trim.inc

.control

* ----------------------------------------------------------------------
* Output level and offset with no light
* ----------------------------------------------------------------------
* Node voltages only, so the figures survive extraction of the core.

* A failed analysis leaves the previous plot current, and a failed let or
* meas leaves the vector as it was, so every figure starts as a sentinel.
set plot_before = $curplot
op
strcmp plot_same $curplot $plot_before
if $plot_same = 0
  echo "Error: the operating point did not run"
  quit 1
end

let v_ocm = 1e99
let v_offset = 1e99
let v_ocm = (v(outp) + v(outn))/2
let v_offset = v(outp) - v(outn)
if abs(v_ocm) + abs(v_offset) > 1e98
  echo "Error: the output level could not be computed"
  quit 1
end
let ocm_error = 100*(v_ocm/0.45 - 1)
let offset_mv = 1e3*v_offset

echo "ocm_v = $&v_ocm"
echo "ocm_error_pct = $&ocm_error"
echo "offset_mv = $&offset_mv"

* ----------------------------------------------------------------------
* Differential transimpedance
* ----------------------------------------------------------------------

set sweep_stop = 3g
set plot_before = $curplot
ac dec 40 1meg $sweep_stop
strcmp plot_same $curplot $plot_before
if $plot_same = 0
  echo "Error: the ac sweep did not run"
  quit 1
end
if real(frequency[length(frequency) - 1]) < 0.999*$sweep_stop
  echo "Error: the ac sweep stopped short of its end"
  quit 1
end

* midband and -3 dB edge
let zt = db(v(outp) - v(outn))
.include benches/bandwidth.inc

* peak
let zt_peak = -1e99
meas ac zt_peak max zt
if zt_peak < -1e98
  echo "Error: the measure zt_peak failed"
  quit 1
end

let bw = f3db/1e6
let peaking = zt_peak - zt_mid
echo "zt_dbohm = $&zt_mid"
echo "bw_mhz = $&bw"
echo "peaking_db = $&peaking"

* curve for the datasheet, beside run.log in the run folder
set wr_singlescale
set wr_vecnames
wrdata plot_ac.dat zt
.endc
.end
