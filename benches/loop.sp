* BUNTA loop gains of the shunt-feedback and CMFB loops after trim
* ----------------------------------------------------------------------
* loop.sp  Tian probes in both RF paths and at the CMFB output
* ----------------------------------------------------------------------

* leaf cells and the wire loads
.include spice/bunta_core.spice
.include spice/bunta_follower.spice
.include spice/bunta_cmfb.spice
.include spice/bunta_bias.spice
.include spice/bunta_tail.spice
.include spice/bunta.spice
.include benches/fixture.inc

* ----------------------------------------------------------------------
* Top level, opened at the probes
* ----------------------------------------------------------------------
* The same cells and wire loads as spice/bunta.spice, with the feedback
* ends and the CMFB output brought out through the probes.

xcore     inp inn fbp fbn d1p d1n tail1 g2p g2n ptail_m7 outp outn vdd 0 bunta_core
xfollower d1p d1n g2p g2n nbias vdd 0                                 bunta_follower
xcmfb     outp outn vocm ptail nbias pd pdb vdd 0                     bunta_cmfb
xbias     slope0 slope1 slope2 pd pdb nsum nbias vocm vdd 0           bunta_bias
xtail     mag0 mag1 mag2 nsum tail1 ibtest vdd 0                      bunta_tail
xwires    inp inn d1p d1n g2p g2n tail1 ptail outp outn 0               bunta_wires

* matched probes, gate side is the injection node
vprobe_a inp fbp dc 0 ac 0
vprobe_b inn fbn dc 0 ac 0
iprobe_a 0 inp dc 0 ac 0
iprobe_b 0 inn dc 0 ac 0
vprobe_c ptail_m7 ptail dc 0 ac 0
iprobe_c 0 ptail_m7 dc 0 ac 0

.include benches/slope_table.inc
.include benches/trim.inc

.control

* ----------------------------------------------------------------------
* Differential loop, probes in antiphase
* ----------------------------------------------------------------------

alter @vprobe_a[acmag] = 1
alter @vprobe_b[acmag] = 1
alter @vprobe_b[acphase] = 180
set plot_before = $curplot
ac dec 40 1meg 10g
strcmp plot_same $curplot $plot_before
if $plot_same = 0
  echo "Error: a loop-gain ac run did not run"
  quit 1
end
set tian_plot = $curplot
alter @vprobe_a[acmag] = 0
alter @vprobe_b[acmag] = 0
alter @iprobe_a[acmag] = 1
alter @iprobe_b[acmag] = 1
alter @iprobe_b[acphase] = 180
ac dec 40 1meg 10g
set tian_name  = dm
set tian_node  = inp
set tian_probe = vprobe_a
set tian_low   = 1meg
.endc

.include benches/tian.inc

.control
echo "t0_feedback_db = $&tian_t0_db"
echo "fc_feedback_mhz = $&tian_fc_mhz"
echo "pm_feedback_deg = $&tian_pm_deg"

* ----------------------------------------------------------------------
* Stage-1 common-mode loop, probes in phase
* ----------------------------------------------------------------------

alter @iprobe_a[acmag] = 0
alter @iprobe_b[acmag] = 0
alter @vprobe_a[acmag] = 1
alter @vprobe_b[acmag] = 1
alter @vprobe_b[acphase] = 0
set plot_before = $curplot
ac dec 40 1meg 10g
strcmp plot_same $curplot $plot_before
if $plot_same = 0
  echo "Error: a loop-gain ac run did not run"
  quit 1
end
set tian_plot = $curplot
alter @vprobe_a[acmag] = 0
alter @vprobe_b[acmag] = 0
alter @iprobe_a[acmag] = 1
alter @iprobe_b[acmag] = 1
alter @iprobe_b[acphase] = 0
ac dec 40 1meg 10g
set tian_name  = cm
set tian_node  = inp
set tian_probe = vprobe_a
set tian_low   = 1meg
.endc

.include benches/tian.inc

.control
let cm_tmax = tian_peak_db
echo "t0_stage1_cm_db = $&tian_t0_db"
echo "t_max_stage1_cm_db = $&cm_tmax"

* The tail capacitance lets the common-mode loop gain rise above one at
* high frequency, so its margin is shown where it crosses.
if cm_tmax > 0
  echo "pm_stage1_cm_deg = $&tian_pm_deg"
end

* ----------------------------------------------------------------------
* CMFB loop, probe at the amplifier output
* ----------------------------------------------------------------------

alter @iprobe_a[acmag] = 0
alter @iprobe_b[acmag] = 0
alter @vprobe_c[acmag] = 1
set plot_before = $curplot
ac dec 40 1k 10g
strcmp plot_same $curplot $plot_before
if $plot_same = 0
  echo "Error: a loop-gain ac run did not run"
  quit 1
end
set tian_plot = $curplot
alter @vprobe_c[acmag] = 0
alter @iprobe_c[acmag] = 1
ac dec 40 1k 10g
set tian_name  = cf
set tian_node  = ptail_m7
set tian_probe = vprobe_c
set tian_low   = 1k
.endc

.include benches/tian.inc

.control
echo "t0_cmfb_db = $&tian_t0_db"
echo "fc_cmfb_mhz = $&tian_fc_mhz"
echo "pm_cmfb_deg = $&tian_pm_deg"
.endc
.end
