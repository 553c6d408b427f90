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
xbunta inp inn outp outn mag0 mag1 mag2 slope0 slope1 slope2 ibtest vdd 0 bunta

* no light
iph inp sub dc 0

* running state of both bias cells and the reference, from an op at tt
* Every net named here must carry a label in the layout of its cell.
* ngspice drops a nodeset on a net that it cannot find with no more than
* a warning, so the control block reads each net back after the op.
.nodeset v(xbunta.xbias.ng)   = 0.84
.nodeset v(xbunta.xbias.pg)   = {vdd - 0.80}
.nodeset v(xbunta.xbias.gv)   = {vdd - 0.56}
.nodeset v(xbunta.xbias.nd)   = 0.87
.nodeset v(xbunta.xbias.nv)   = 0.51
.nodeset v(xbunta.xbias.refp) = {vdd - 0.82}
.nodeset v(xbunta.xbias.refm) = {vdd - 0.81}
.nodeset v(xbunta.xbias.qa)   = 0.69
.nodeset v(xbunta.xbias.qb)   = 0.69
.nodeset v(xbunta.xbias.reft) = 0.25
.nodeset v(xbunta.xbias.refn) = 0.70
.nodeset v(xbunta.vocm)       = 0.45

.include benches/slope_table.inc
.include benches/trim.inc

.control

* ----------------------------------------------------------------------
* Settled values
* ----------------------------------------------------------------------
* The reference is the running state held by the nodesets, never the
* final value of a ramp, so a cell that stays off cannot pass. Each
* quantity is a voltage on a labelled net, so the bench runs on drawn
* cells too. The tail is the drop across RD, which carries the drain
* current while RF carries none. The constant-gm current is the voltage
* on XRCGM and the VSG/R current the drop across XRVGS.

set plot_before = $curplot
op
strcmp plot_same $curplot $plot_before
if $plot_same = 0
  echo "Error: the reference operating point did not run"
  quit 1
end

* nodeset nets, as listed above
foreach net xbunta.xbias.ng xbunta.xbias.pg xbunta.xbias.gv xbunta.xbias.nd xbunta.xbias.nv xbunta.xbias.refp xbunta.xbias.refm xbunta.xbias.qa xbunta.xbias.qb xbunta.xbias.reft xbunta.xbias.refn xbunta.vocm
  let nodeset_level = 1e99
  let nodeset_level = v($net)
  if nodeset_level > 1e98
    echo "Error: the nodeset net $net is missing, so ngspice ignored its nodeset"
    quit 1
  end
end

* sentinels
let reference_tail = -1e99
let reference_cgm  = -1e99
let reference_vgs  = -1e99
let reference_vocm = -1e99
let reference_ocm  = -1e99
let reference_tail = v(vdd) - (v(xbunta.d1p) + v(xbunta.d1n))/2
let reference_cgm  = v(xbunta.xbias.rs)
let reference_vgs  = v(vdd) - v(xbunta.xbias.gv)
let reference_vocm = v(xbunta.vocm)
let reference_ocm  = (v(outp) + v(outn))/2

* About a tenth of the running drops, and 0.3 V of VOCM
if reference_tail < 0.03 or reference_cgm < 0.015 or reference_vgs < 0.06 or reference_vocm < 0.3 or reference_ocm < 0.3
  echo "Error: the operating point did not find both bias cells, the reference and the tail running"
  quit 1
end

set reference_tail = "$&reference_tail"
set reference_cgm  = "$&reference_cgm"
set reference_vgs  = "$&reference_vgs"
set reference_vocm = "$&reference_vocm"
set reference_ocm  = "$&reference_ocm"

let ocm_error_pct = 100*(reference_ocm/0.45 - 1)
echo "reference_rd_drop_v = $&reference_tail"
echo "reference_rcgm_v = $&reference_cgm"
echo "reference_rvgs_v = $&reference_vgs"
echo "vocm_v = $&reference_vocm"
echo "ocm_v = $&reference_ocm"
echo "ocm_error_pct = $&ocm_error_pct"

* ----------------------------------------------------------------------
* Supply ramps from 0 V
* ----------------------------------------------------------------------
* The code pins follow v(vdd), so they ramp with the supply. The runs
* start from an op at 0 V and never use uic, because uic would take the
* nodesets as initial conditions and start the cells in their running
* state.

save v(vdd) v(outp) v(outn) v(xbunta.d1p) v(xbunta.d1n)
save v(xbunta.xbias.rs) v(xbunta.xbias.gv) v(xbunta.vocm)

alter vsupply dc = 0
set settle_worst = 0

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

  * run complete
  let points = length(time)
  if time[points - 1] < 0.999*$stop_time
    echo "Error: the $ramp ramp stopped early"
    quit 1
  end

  * the five quantities
  let trace_tail = v(vdd) - (v(xbunta.d1p) + v(xbunta.d1n))/2
  let trace_cgm  = v(xbunta.xbias.rs)
  let trace_vgs  = v(vdd) - v(xbunta.xbias.gv)
  let trace_vocm = v(xbunta.vocm)
  let trace_ocm  = (v(outp) + v(outn))/2

  * settled values
  let target_tail = $reference_tail
  let target_cgm  = $reference_cgm
  let target_vgs  = $reference_vgs
  let target_vocm = $reference_vocm
  let target_ocm  = $reference_ocm

  * Settling counts from the end of the ramp, and a quantity still
  * outside its band at the last point is given the whole run length.
  let index = vector(points)
  let settle_run = 0
  foreach quantity tail cgm vgs vocm ocm
    let trace    = trace_$quantity
    let target   = target_$quantity
    let outside  = abs(trace - target) gt 0.02*abs(target)
    let last_out = vecmax(index*outside)
    if last_out ge points - 1
      let settle = $stop_time*1e6
    else
      let settle = max(0, (time[last_out + 1] - $ramp_time)*1e6)
    end
    echo "settle_{$ramp}_{$quantity}_us = $&settle"
    if settle > settle_run
      let settle_run = settle
    end
  end
  echo "settle_{$ramp}_us = $&settle_run"
  if settle_run > $settle_worst
    set settle_worst = "$&settle_run"
  end
end

* ----------------------------------------------------------------------
* Figure
* ----------------------------------------------------------------------

echo "settle_us = $settle_worst"
.endc
.end
