* BUNTA start-up device currents after supply ramps and trim
* ----------------------------------------------------------------------
* startup_devices.sp  start-up device share after settling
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

.control

* Device probes name schematic devices, which extraction renumbers, so
* only the schematic configuration runs this bench. A capacitance-only
* extraction leaves every DC current as it is, so the figures hold for
* the drawn cells too.

* ----------------------------------------------------------------------
* Running state
* ----------------------------------------------------------------------
* The operating point is the one that running.inc has just found with
* the nodesets, so its device currents are the running ones.

* sentinels
let reference_cgm = -1e99
let reference_vgs = -1e99
let reference_ref = -1e99
let start_cgm_op  = 1e99
let start_vgs_op  = 1e99
let start_ref_op  = 1e99
let reference_cgm = abs(@m.xbunta.xbias.xmp2.msky130_fd_pr__pfet_01v8_lvt[id])
let reference_vgs = abs(@m.xbunta.xbias.xmpa.msky130_fd_pr__pfet_01v8_lvt[id])
let reference_ref = abs(@m.xbunta.xbias.xp1.msky130_fd_pr__pfet_01v8_lvt[id])
let start_cgm_op  = abs(@m.xbunta.xbias.xstart_cgm.msky130_fd_pr__nfet_01v8[id])
let start_vgs_op  = abs(@m.xbunta.xbias.xstart_vgs.msky130_fd_pr__nfet_01v8[id])
let start_ref_op  = abs(@m.xbunta.xbias.xstart_ref.msky130_fd_pr__nfet_01v8[id])
if start_cgm_op > 1e98 or start_vgs_op > 1e98 or start_ref_op > 1e98
  echo "Error: a start-up device current could not be read"
  quit 1
end
if reference_cgm < 5u or reference_vgs < 5u or reference_ref < 1u
  echo "Error: the operating point did not find both bias cells and the reference running"
  quit 1
end
set reference_cgm = "$&reference_cgm"
set reference_vgs = "$&reference_vgs"
set reference_ref = "$&reference_ref"

let cgm_ua       = reference_cgm*1e6
let vgs_ua       = reference_vgs*1e6
let ref_ua       = reference_ref*1e6
let start_op_pct = 100*max(max(start_cgm_op/reference_cgm, start_vgs_op/reference_vgs), start_ref_op/reference_ref)
echo "reference_cgm_ua = $&cgm_ua"
echo "reference_vgs_ua = $&vgs_ua"
echo "reference_ref_ua = $&ref_ua"
echo "start_op_pct = $&start_op_pct"

* ----------------------------------------------------------------------
* Supply ramps from 0 V
* ----------------------------------------------------------------------
* The same ramps as the startup bench, from an op at 0 V and never with
* uic.

save @m.xbunta.xbias.xmp2.msky130_fd_pr__pfet_01v8_lvt[id] @m.xbunta.xbias.xmpa.msky130_fd_pr__pfet_01v8_lvt[id]
save @m.xbunta.xbias.xp1.msky130_fd_pr__pfet_01v8_lvt[id]
save @m.xbunta.xbias.xstart_cgm.msky130_fd_pr__nfet_01v8[id] @m.xbunta.xbias.xstart_vgs.msky130_fd_pr__nfet_01v8[id]
save @m.xbunta.xbias.xstart_ref.msky130_fd_pr__nfet_01v8[id]

alter vsupply dc = 0
set start_cgm_worst = 0
set start_vgs_worst = 0
set start_ref_worst = 0

foreach run 1 2
  if $run = 1
    set ramp      = "1us"
    set ramp_time = 1e-6
    set stop_time = 21e-6
    set max_step  = 20e-9
  else
    set ramp      = "1ms"
    set ramp_time = 1e-3
    set stop_time = 1.02e-3
    set max_step  = 100e-9
  end
  alter @vsupply[pwl] = [ 0 0 $ramp_time $vcorner ]
  set plot_before = $curplot
  tran 10n $stop_time 0 $max_step
  strcmp plot_same $curplot $plot_before
  if $plot_same = 0
    echo "Error: the $ramp ramp did not run"
    quit 1
  end
  let points = length(time)
  if time[points - 1] < 0.999*$stop_time
    echo "Error: the $ramp ramp stopped early"
    quit 1
  end

  * cell and start-up device currents at the end of the run
  let cgm_final     = abs(@m.xbunta.xbias.xmp2.msky130_fd_pr__pfet_01v8_lvt[id][points - 1])
  let vgs_final     = abs(@m.xbunta.xbias.xmpa.msky130_fd_pr__pfet_01v8_lvt[id][points - 1])
  let ref_final     = abs(@m.xbunta.xbias.xp1.msky130_fd_pr__pfet_01v8_lvt[id][points - 1])
  let start_cgm_end = abs(@m.xbunta.xbias.xstart_cgm.msky130_fd_pr__nfet_01v8[id][points - 1])
  let start_vgs_end = abs(@m.xbunta.xbias.xstart_vgs.msky130_fd_pr__nfet_01v8[id][points - 1])
  let start_ref_end = abs(@m.xbunta.xbias.xstart_ref.msky130_fd_pr__nfet_01v8[id][points - 1])
  let cgm_final_ua  = cgm_final*1e6
  let vgs_final_ua  = vgs_final*1e6
  let ref_final_ua  = ref_final*1e6
  let start_cgm_pct = 100*start_cgm_end/max(cgm_final, 1e-12)
  let start_vgs_pct = 100*start_vgs_end/max(vgs_final, 1e-12)
  let start_ref_pct = 100*start_ref_end/max(ref_final, 1e-12)

  * A cell left below half its current is off, and its start-up share
  * is then given as 100 %, since the ratio of two leakages means nothing.
  if cgm_final < 0.5*$reference_cgm
    let start_cgm_pct = 100
  end
  if vgs_final < 0.5*$reference_vgs
    let start_vgs_pct = 100
  end
  if ref_final < 0.5*$reference_ref
    let start_ref_pct = 100
  end
  echo "cgm_final_{$ramp}_ua = $&cgm_final_ua"
  echo "vgs_final_{$ramp}_ua = $&vgs_final_ua"
  echo "ref_final_{$ramp}_ua = $&ref_final_ua"
  echo "start_cgm_{$ramp}_pct = $&start_cgm_pct"
  echo "start_vgs_{$ramp}_pct = $&start_vgs_pct"
  echo "start_ref_{$ramp}_pct = $&start_ref_pct"
  if start_cgm_pct > $start_cgm_worst
    set start_cgm_worst = "$&start_cgm_pct"
  end
  if start_vgs_pct > $start_vgs_worst
    set start_vgs_worst = "$&start_vgs_pct"
  end
  if start_ref_pct > $start_ref_worst
    set start_ref_worst = "$&start_ref_pct"
  end
end

* ----------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------

echo "start_cgm_pct = $start_cgm_worst"
echo "start_vgs_pct = $start_vgs_worst"
echo "start_ref_pct = $start_ref_worst"
set start_device_worst = $start_cgm_worst
if $start_vgs_worst > $start_device_worst
  set start_device_worst = $start_vgs_worst
end
if $start_ref_worst > $start_device_worst
  set start_device_worst = $start_ref_worst
end
echo "start_device_pct = $start_device_worst"
.endc
.end
