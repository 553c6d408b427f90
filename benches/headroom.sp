* BUNTA saturation margins of the squeezed stacks after trim
* ----------------------------------------------------------------------
* headroom.sp  VDS - VDSAT of the squeezed stacks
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

* Device probes name schematic devices, which extraction renumbers, so
* only the schematic configuration runs this bench. A capacitance-only
* extraction leaves the operating point as it is.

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
let sat_cmfb = 1e99
let sat_cmfb_pair = 1e99
let v_tail1 = 1e99

* headroom figures
let sat_tail1 = @m.xbunta.xtail.xmfixed.msky130_fd_pr__nfet_01v8[vds] - @m.xbunta.xtail.xmfixed.msky130_fd_pr__nfet_01v8[vdsat]
let sat_sink = @m.xbunta.xfollower.xmsa.msky130_fd_pr__nfet_01v8[vds] - @m.xbunta.xfollower.xmsa.msky130_fd_pr__nfet_01v8[vdsat]
let sat_m2 = @m.xbunta.xcore.xm2a.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xbunta.xcore.xm2a.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let sat_m7 = @m.xbunta.xcore.xm7.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xbunta.xcore.xm7.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let sat_cmfb = @m.xbunta.xcmfb.xmb3.msky130_fd_pr__pfet_01v8[vds] - @m.xbunta.xcmfb.xmb3.msky130_fd_pr__pfet_01v8[vdsat]
let sat_cmfb_pair = @m.xbunta.xcmfb.xmb.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xbunta.xcmfb.xmb.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let v_tail1 = v(xbunta.tail1)
if abs(sat_tail1) + abs(sat_sink) + abs(sat_m2) + abs(sat_m7) + abs(sat_cmfb) + abs(sat_cmfb_pair) + abs(v_tail1) > 1e98
  echo "Error: a headroom figure could not be computed"
  quit 1
end

echo "sat_tail1_v = $&sat_tail1"
echo "sat_sink_v = $&sat_sink"
echo "sat_m2_v = $&sat_m2"
echo "sat_m7_v = $&sat_m7"
echo "sat_cmfb_tail_v = $&sat_cmfb"
echo "sat_cmfb_pair_v = $&sat_cmfb_pair"
echo "tail1_v = $&v_tail1"
.endc
.end
