* BUNTA loop gains of the bias cells and the VOCM reference after trim
* ----------------------------------------------------------------------
* bias_loop.sp  return ratios of the three bias loops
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

* ----------------------------------------------------------------------
* Injection and kill points inside the bias block
* ----------------------------------------------------------------------
* The loops close inside bunta_bias, where no probe can be put in series,
* so each return ratio comes from Blackman's impedance formula at one
* node, T = Zkill/Zrun - 1. Zrun is the node's impedance as it runs, and
* Zkill the same with the inputs of the loop's transconductors held at
* AC ground by 1 F, which leaves every operating point as it is. The
* elements reach the cell's nets by their flattened names.

* VSG/R cell at nd, XMPA and XMNM killed at gv and nv
iinj_vgs 0 xbunta.xbias.nd dc 0 ac 0
ckill_gv xbunta.xbias.gv 0 1e-18
ckill_nv xbunta.xbias.nv 0 1e-18

* constant-gm cell at ng, XMP1 killed at pg
iinj_cgm 0 xbunta.xbias.ng dc 0 ac 0
ckill_pg xbunta.xbias.pg 0 1e-18

* reference at refp, the pair killed at qa and qb, the tail at refn
iinj_ref 0 xbunta.xbias.refp dc 0 ac 0
ckill_qa   xbunta.xbias.qa   0 1e-18
ckill_qb   xbunta.xbias.qb   0 1e-18
ckill_refn xbunta.xbias.refn 0 1e-18

.include benches/slope_table.inc
.include benches/trim.inc

.control

* Both runs of a loop must make plots of their own, since a failed second
* run would leave the first current and the ratio would read one run twice.
set sweep_start = 10
set sweep_stop  = 1g

* ----------------------------------------------------------------------
* VSG/R cell
* ----------------------------------------------------------------------

* running
alter @iinj_vgs[acmag] = 1
set plot_before = $curplot
ac dec 40 $sweep_start $sweep_stop
strcmp plot_same $curplot $plot_before
if $plot_same = 0
  echo "Error: the running ac run of the VSG/R loop did not run"
  quit 1
end
set run_plot = $curplot

* killed
alter ckill_gv capacitance = 1
alter ckill_nv capacitance = 1
set plot_before = $curplot
ac dec 40 $sweep_start $sweep_stop
strcmp plot_same $curplot $plot_before
if $plot_same = 0
  echo "Error: the killed ac run of the VSG/R loop did not run"
  quit 1
end
alter ckill_gv capacitance = 1e-18
alter ckill_nv capacitance = 1e-18
alter @iinj_vgs[acmag] = 0

* return ratio and margin
let ratio    = v(xbunta.xbias.nd)/{$run_plot}.v(xbunta.xbias.nd) - 1
let ratio_db = db(ratio)
let ratio_ph = 180/pi*cph(ratio)
let vgs_t0   = -1e99
meas ac vgs_t0 find ratio_db at=$sweep_start
if vgs_t0 < -1e98
  echo "Error: the measure vgs_t0 failed"
  quit 1
end
if vgs_t0 le 0
  echo "Error: the VSG/R loop gain is below one at $sweep_start Hz, so it has no margin to measure"
  quit 1
end
let vgs_fc = -1
let vgs_ph = -1e99
meas ac vgs_fc when ratio_db=0 fall=1
meas ac vgs_ph find ratio_ph when ratio_db=0 fall=1
if vgs_fc le 0 or vgs_ph < -1e98
  echo "Error: the VSG/R loop gain never falls through 0 dB"
  quit 1
end
let fc_vgs_mhz = vgs_fc/1e6
let pm_vgs_deg = 180 + vgs_ph
echo "t0_bias_vgs_db = $&vgs_t0"
echo "fc_bias_vgs_mhz = $&fc_vgs_mhz"
echo "pm_bias_vgs_deg = $&pm_vgs_deg"

* ----------------------------------------------------------------------
* Constant-gm cell
* ----------------------------------------------------------------------
* The beta multiplier is a positive loop, so its return ratio is
* negative, and the gain round the loop is -T. It must stay below one.

* running
alter @iinj_cgm[acmag] = 1
set plot_before = $curplot
ac dec 40 $sweep_start $sweep_stop
strcmp plot_same $curplot $plot_before
if $plot_same = 0
  echo "Error: the running ac run of the constant-gm loop did not run"
  quit 1
end
set run_plot = $curplot

* killed
alter ckill_pg capacitance = 1
set plot_before = $curplot
ac dec 40 $sweep_start $sweep_stop
strcmp plot_same $curplot $plot_before
if $plot_same = 0
  echo "Error: the killed ac run of the constant-gm loop did not run"
  quit 1
end
alter ckill_pg capacitance = 1e-18
alter @iinj_cgm[acmag] = 0

* loop gain at the low end and its largest magnitude
let ratio     = v(xbunta.xbias.ng)/{$run_plot}.v(xbunta.xbias.ng) - 1
let cgm_gain  = -real(ratio)
let cgm_mag   = abs(ratio)
let cgm_dc    = -1e99
meas ac cgm_dc find cgm_gain at=$sweep_start
if cgm_dc < -1e98
  echo "Error: the measure cgm_dc failed"
  quit 1
end
let cgm_peak = vecmax(cgm_mag)
echo "cgm_loop_gain = $&cgm_dc"
echo "cgm_loop_peak = $&cgm_peak"

* ----------------------------------------------------------------------
* VOCM reference
* ----------------------------------------------------------------------

* running
alter @iinj_ref[acmag] = 1
set plot_before = $curplot
ac dec 40 $sweep_start $sweep_stop
strcmp plot_same $curplot $plot_before
if $plot_same = 0
  echo "Error: the running ac run of the reference loop did not run"
  quit 1
end
set run_plot = $curplot

* killed
alter ckill_qa capacitance = 1
alter ckill_qb capacitance = 1
alter ckill_refn capacitance = 1
set plot_before = $curplot
ac dec 40 $sweep_start $sweep_stop
strcmp plot_same $curplot $plot_before
if $plot_same = 0
  echo "Error: the killed ac run of the reference loop did not run"
  quit 1
end
alter ckill_qa capacitance = 1e-18
alter ckill_qb capacitance = 1e-18
alter ckill_refn capacitance = 1e-18
alter @iinj_ref[acmag] = 0

* return ratio and margin
let ratio    = v(xbunta.xbias.refp)/{$run_plot}.v(xbunta.xbias.refp) - 1
let ratio_db = db(ratio)
let ratio_ph = 180/pi*cph(ratio)
let ref_t0   = -1e99
meas ac ref_t0 find ratio_db at=$sweep_start
if ref_t0 < -1e98
  echo "Error: the measure ref_t0 failed"
  quit 1
end
if ref_t0 le 0
  echo "Error: the reference loop gain is below one at $sweep_start Hz, so it has no margin to measure"
  quit 1
end
let ref_fc = -1
let ref_ph = -1e99
meas ac ref_fc when ratio_db=0 fall=1
meas ac ref_ph find ratio_ph when ratio_db=0 fall=1
if ref_fc le 0 or ref_ph < -1e98
  echo "Error: the reference loop gain never falls through 0 dB"
  quit 1
end
let fc_ref_mhz = ref_fc/1e6
let pm_ref_deg = 180 + ref_ph
echo "t0_bias_ref_db = $&ref_t0"
echo "fc_bias_ref_mhz = $&fc_ref_mhz"
echo "pm_bias_ref_deg = $&pm_ref_deg"
.endc
.end
