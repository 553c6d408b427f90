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
xbunta inp inn outp outn mag0 mag1 mag2 slope0 slope1 slope2 pd ibtest vdd 0 bunta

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
* ibtest is tied to vss, as in operation.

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
let sat_sink_a = 1e99
let sat_sink_b = 1e99
let sat_m2_a = 1e99
let sat_m2_b = 1e99
let sat_m7 = 1e99
let sat_cmfb = 1e99
let sat_cmfb_pair = 1e99
let sat_cmfb_pair_a = 1e99
let sat_bandgap_tail = 1e99
let v_tail1 = 1e99
let v_diff_dark = 1e99
let i_ibtest = 1e99

* headroom figures
let sat_tail1 = @m.xbunta.xtail.xmfixed.msky130_fd_pr__nfet_01v8[vds] - @m.xbunta.xtail.xmfixed.msky130_fd_pr__nfet_01v8[vdsat]
let sat_sink_a = @m.xbunta.xfollower.xmsa.msky130_fd_pr__nfet_01v8[vds] - @m.xbunta.xfollower.xmsa.msky130_fd_pr__nfet_01v8[vdsat]
let sat_sink_b = @m.xbunta.xfollower.xmsb.msky130_fd_pr__nfet_01v8[vds] - @m.xbunta.xfollower.xmsb.msky130_fd_pr__nfet_01v8[vdsat]
let sat_m2_a = @m.xbunta.xcore.xm2a.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xbunta.xcore.xm2a.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let sat_m2_b = @m.xbunta.xcore.xm2b.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xbunta.xcore.xm2b.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let sat_m7 = @m.xbunta.xcore.xm7.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xbunta.xcore.xm7.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let sat_cmfb = @m.xbunta.xcmfb.xmb3.msky130_fd_pr__pfet_01v8[vds] - @m.xbunta.xcmfb.xmb3.msky130_fd_pr__pfet_01v8[vdsat]
let sat_cmfb_pair = @m.xbunta.xcmfb.xmb.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xbunta.xcmfb.xmb.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let sat_cmfb_pair_a = @m.xbunta.xcmfb.xma.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xbunta.xcmfb.xma.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let sat_bandgap_tail = @m.xbunta.xbias.xnt.msky130_fd_pr__nfet_01v8[vds] - @m.xbunta.xbias.xnt.msky130_fd_pr__nfet_01v8[vdsat]
let v_tail1 = v(xbunta.tail1)
let v_diff_dark = v(outp) - v(outn)
let i_ibtest = i(vibtest)
if abs(sat_tail1) + abs(sat_sink_a) + abs(sat_sink_b) + abs(sat_m2_a) + abs(sat_m2_b) + abs(sat_m7) + abs(sat_cmfb) + abs(sat_cmfb_pair) + abs(sat_cmfb_pair_a) + abs(sat_bandgap_tail) + abs(v_tail1) + abs(v_diff_dark) + abs(i_ibtest) > 1e98
  echo "Error: a headroom figure could not be computed"
  quit 1
end

* The two sides move apart under light or mismatch, so each row takes
* the smaller margin.
let sat_sink = sat_sink_a
if sat_sink_b < sat_sink_a
  let sat_sink = sat_sink_b
end
let sat_m2 = sat_m2_a
if sat_m2_b < sat_m2_a
  let sat_m2 = sat_m2_b
end

let ibtest_ua = 1e6*i_ibtest
set v_diff_dark = "$&v_diff_dark"
echo "sat_tail1_v = $&sat_tail1"
echo "sat_msa_v = $&sat_sink_a"
echo "sat_msb_v = $&sat_sink_b"
echo "sat_sink_v = $&sat_sink"
echo "sat_m2a_dark_v = $&sat_m2_a"
echo "sat_m2b_dark_v = $&sat_m2_b"
echo "sat_m2_v = $&sat_m2"
echo "sat_m7_v = $&sat_m7"
echo "sat_cmfb_tail_v = $&sat_cmfb"
echo "sat_cmfb_pair_v = $&sat_cmfb_pair"
echo "sat_cmfb_pair_a_v = $&sat_cmfb_pair_a"
echo "sat_bandgap_tail_v = $&sat_bandgap_tail"
echo "tail1_v = $&v_tail1"
echo "ibtest_operation_ua = $&ibtest_ua"

* ----------------------------------------------------------------------
* M2b with signal and offset
* ----------------------------------------------------------------------
* Light on inp raises outp and squeezes M2b. The largest PRBS level, 8 uA,
* is applied as DC, and on top of it the worst output offset of the
* mismatch runs, 19.4 mV of either sign, as the input current that gives
* it through this die's own DC transimpedance.

alter iph dc = 8u
set plot_before = $curplot
op
strcmp plot_same $curplot $plot_before
if $plot_same = 0
  echo "Error: the operating point with 8 uA did not run"
  quit 1
end
let v_diff_light = 1e99
let v_diff_light = v(outp) - v(outn)

* Each op makes a plot of its own, so figures carried past one are kept
* as variables.
let zt_dc = (v_diff_light - $v_diff_dark)/8u
if v_diff_light > 1e98 or zt_dc < 1k
  echo "Error: the DC transimpedance could not be computed"
  quit 1
end
let i_squeeze = 8u + 19.4m/zt_dc
set zt_dc = "$&zt_dc"
set i_squeeze = "$&i_squeeze"
alter iph dc = $i_squeeze
set plot_before = $curplot
op
strcmp plot_same $curplot $plot_before
if $plot_same = 0
  echo "Error: the operating point with signal and offset did not run"
  quit 1
end
let sat_m2b = 1e99
let sat_m2b = @m.xbunta.xcore.xm2b.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xbunta.xcore.xm2b.msky130_fd_pr__pfet_01v8_lvt[vdsat]
if sat_m2b > 1e98
  echo "Error: the M2b margin could not be computed"
  quit 1
end
let zt_dc_kohm = $zt_dc/1k
let i_squeeze_ua = 1e6*$i_squeeze
let v_outp_squeeze = v(outp)
echo "zt_dc_kohm = $&zt_dc_kohm"
echo "m2b_input_ua = $&i_squeeze_ua"
echo "m2b_outp_v = $&v_outp_squeeze"
echo "sat_m2b_signal_v = $&sat_m2b"
alter iph dc = 0

* ----------------------------------------------------------------------
* Replica cascode and its level shift at the insertion
* ----------------------------------------------------------------------
* The tester holds ibtest at 0.9 V only while the trim reads it, at 27 C
* and 1.80 V. The trim's result rests on R0 at the reset codes, on the
* readings at the picked magnitude code and the codes on either side of
* it, and on the final reading, so the cascode and XRFEED, which feeds
* the cascode's level shift, are judged at those. The other codes are
* printed too. At code 0 on a die that trims high, tail1 sits within
* about 0.1 V of the tester's 0.9 V, and that reading lies far from the
* target.

set sat_cascode_worst = 1e99
set sat_feed_worst = 1e99
set code = 0
while $code < 9
  if $code < 8
    alterparam mag = $code
    alterparam slope = 4
  else
    alterparam mag = $trim_mag
    alterparam slope = $trim_slope
  end
  reset
  option temp = 27
  alter vsupply dc = 1.8
  alter vibtest dc = 0.9
  set plot_before = $curplot
  op
  strcmp plot_same $curplot $plot_before
  if $plot_same = 0
    echo "Error: the operating point of the replica at code $code did not run"
    quit 1
  end
  let sat_cascode = 1e99
  let sat_feed = 1e99
  let sat_cascode = @m.xbunta.xtail.xrcasc.msky130_fd_pr__nfet_01v8[vds] - @m.xbunta.xtail.xrcasc.msky130_fd_pr__nfet_01v8[vdsat]
  let sat_feed = @m.xbunta.xtail.xrfeed.msky130_fd_pr__pfet_01v8[vds] - @m.xbunta.xtail.xrfeed.msky130_fd_pr__pfet_01v8[vdsat]
  if sat_cascode > 1e98 or sat_feed > 1e98
    echo "Error: a replica margin could not be computed"
    quit 1
  end

  * readings that decide the trim
  let deciding = 0
  if $code < 8
    echo "sat_replica_cascode_mag{$code}_v = $&sat_cascode"
    echo "sat_replica_feed_mag{$code}_v = $&sat_feed"
    let from_pick = abs($code - $trim_mag)
    if $code = 3 or from_pick < 1.5
      let deciding = 1
    end
  else
    echo "sat_replica_cascode_trimmed_v = $&sat_cascode"
    echo "sat_replica_feed_trimmed_v = $&sat_feed"
    let deciding = 1
  end
  if deciding > 0.5 and sat_cascode < $sat_cascode_worst
    set sat_cascode_worst = "$&sat_cascode"
  end
  if deciding > 0.5 and sat_feed < $sat_feed_worst
    set sat_feed_worst = "$&sat_feed"
  end
  let next = $code + 1
  set code = "$&next"
end
echo "sat_replica_cascode_v = $sat_cascode_worst"
echo "sat_replica_feed_v = $sat_feed_worst"
.endc
.end
