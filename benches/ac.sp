* BUNTA transimpedance and bandwidth after trim
* ----------------------------------------------------------------------
* ac.sp  transimpedance, bandwidth and stack headroom
* ----------------------------------------------------------------------

.include spice/bunta.spice
.include benches/fixture.inc
xbunta inp inn outp outn mag0 mag1 mag2 slope0 slope1 slope2 ibtest vdd 0 bunta

* photocurrent out of the signal input
iph inp sub dc 0 ac 1

.include benches/slope_table.inc
.include benches/trim.inc

.control

* ----------------------------------------------------------------------
* Headroom at the trimmed operating point
* ----------------------------------------------------------------------

* A failed analysis leaves the previous plot current, and a failed let or
* meas leaves the vector as it was, so every figure starts as a sentinel.
set plot_before = $curplot
op
strcmp plot_same $curplot $plot_before
if $plot_same = 0
  echo "Error: the operating point did not run"
  quit 1
end

* sentinels
let sat_tail1 = 1e99
let sat_sink = 1e99
let sat_m2 = 1e99
let sat_m7 = 1e99
let v_tail1 = 1e99
let v_ocm = 1e99

* headroom figures
let sat_tail1 = @m.xbunta.xtail.xmfixed.msky130_fd_pr__nfet_01v8[vds] - @m.xbunta.xtail.xmfixed.msky130_fd_pr__nfet_01v8[vdsat]
let sat_sink = @m.xbunta.xfollower.xmsa.msky130_fd_pr__nfet_01v8[vds] - @m.xbunta.xfollower.xmsa.msky130_fd_pr__nfet_01v8[vdsat]
let sat_m2 = @m.xbunta.xcore.xm2a.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xbunta.xcore.xm2a.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let sat_m7 = @m.xbunta.xcore.xm7.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xbunta.xcore.xm7.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let v_tail1 = v(xbunta.tail1)
let v_ocm = (v(outp) + v(outn))/2
if abs(sat_tail1) + abs(sat_sink) + abs(sat_m2) + abs(sat_m7) + abs(v_tail1) + abs(v_ocm) > 1e98
  echo "Error: a headroom figure could not be computed"
  quit 1
end

echo "sat_tail1_v = $&sat_tail1"
echo "sat_sink_v = $&sat_sink"
echo "sat_m2_v = $&sat_m2"
echo "sat_m7_v = $&sat_m7"
echo "tail1_v = $&v_tail1"
echo "ocm_v = $&v_ocm"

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

* midband
let zt = db(v(outp) - v(outn))
let zt_mid = -1e99
meas ac zt_mid find zt at=1meg
if zt_mid < -1e98
  echo "Error: the measure zt_mid failed"
  quit 1
end

* -3 dB edge
let zt_edge = zt_mid - 3
let f3db = -1
meas ac f3db when zt=zt_edge fall=1
if f3db le 0
  echo "Error: the measure f3db failed, no -3 dB point in the sweep"
  quit 1
end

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
.endc
.end
