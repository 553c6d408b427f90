* BUNTA loop gains of the shunt-feedback and CMFB loops after trim
* ----------------------------------------------------------------------
* loop.sp  Tian probes in both RF paths and at the CMFB output
* ----------------------------------------------------------------------

.include benches/fixture.inc

* ----------------------------------------------------------------------
* Top level, opened at the probes
* ----------------------------------------------------------------------
* The same cells and wire loads as spice/bunta.spice, with the feedback
* ends and the CMFB output brought out through the probes.

xcore     inp inn fbp fbn d1p d1n tail1 g2p g2n ptail_m7 outp outn vdd 0 bunta_core
xfollower d1p d1n g2p g2n nbias vdd 0                                 bunta_follower
xcmfb     outp outn vocm ptail nbias vdd 0                            bunta_cmfb
xbias     slope0 slope1 slope2 nsum nbias vocm vdd 0                  bunta_bias
xtail     mag0 mag1 mag2 nsum tail1 ibtest vdd 0                      bunta_tail
cwire_inp  inp  0 50f
cwire_inn  inn  0 50f
cwire_d1p  d1p  0 20f
cwire_d1n  d1n  0 20f
cwire_outp outp 0 30f
cwire_outn outn 0 30f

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

* Tian's loop gain from a voltage and a current injection at one probe
define tian(vx_v, ip_v, vx_i, ip_i) -1/(1 - 1/(2*(ip_v*vx_i - vx_v*ip_i) + vx_v + ip_i))

* ----------------------------------------------------------------------
* Differential loop, probes in antiphase
* ----------------------------------------------------------------------

alter @vprobe_a[acmag] = 1
alter @vprobe_b[acmag] = 1
alter @vprobe_b[acphase] = 180
ac dec 40 1meg 10g
let dm_vx_v = v(inp)
let dm_ip_v = i(vprobe_a)
set dm_plot_v = $curplot
alter @vprobe_a[acmag] = 0
alter @vprobe_b[acmag] = 0
alter @iprobe_a[acmag] = 1
alter @iprobe_b[acmag] = 1
alter @iprobe_b[acphase] = 180
ac dec 40 1meg 10g
let t = tian({$dm_plot_v}.dm_vx_v, {$dm_plot_v}.dm_ip_v, v(inp), i(vprobe_a))
let t_db = db(t)
let t_ph = 180/pi*cph(t)
meas ac dm_t0 find t_db at=1meg
meas ac dm_fc when t_db=0 fall=1
meas ac dm_ph find t_ph when t_db=0 fall=1
let pm_feedback = 180 + dm_ph
let dm_fc_mhz = dm_fc/1e6
echo "t0_feedback_db = $&dm_t0"
echo "fc_feedback_mhz = $&dm_fc_mhz"
echo "pm_feedback_deg = $&pm_feedback"

* ----------------------------------------------------------------------
* Stage-1 common-mode loop, probes in phase
* ----------------------------------------------------------------------

alter @iprobe_a[acmag] = 0
alter @iprobe_b[acmag] = 0
alter @vprobe_a[acmag] = 1
alter @vprobe_b[acmag] = 1
alter @vprobe_b[acphase] = 0
ac dec 40 1meg 10g
let cm_vx_v = v(inp)
let cm_ip_v = i(vprobe_a)
set cm_plot_v = $curplot
alter @vprobe_a[acmag] = 0
alter @vprobe_b[acmag] = 0
alter @iprobe_a[acmag] = 1
alter @iprobe_b[acmag] = 1
alter @iprobe_b[acphase] = 0
ac dec 40 1meg 10g
let t = tian({$cm_plot_v}.cm_vx_v, {$cm_plot_v}.cm_ip_v, v(inp), i(vprobe_a))
let t_db = db(t)
let t_ph = 180/pi*cph(t)
meas ac cm_t0 find t_db at=1meg
meas ac cm_tmax max t_db
echo "t0_stage1_cm_db = $&cm_t0"
echo "t_max_stage1_cm_db = $&cm_tmax"

* The tail capacitance lets the common-mode loop gain rise above one at
* high frequency, so its margin is shown where it crosses.
if cm_tmax > 0
  meas ac cm_ph find t_ph when t_db=0 fall=1
  let pm_stage1_cm = 180 + cm_ph
  echo "pm_stage1_cm_deg = $&pm_stage1_cm"
end

* ----------------------------------------------------------------------
* CMFB loop, probe at the amplifier output
* ----------------------------------------------------------------------

alter @iprobe_a[acmag] = 0
alter @iprobe_b[acmag] = 0
alter @vprobe_c[acmag] = 1
ac dec 40 1k 10g
let cf_vx_v = v(ptail_m7)
let cf_ip_v = i(vprobe_c)
set cf_plot_v = $curplot
alter @vprobe_c[acmag] = 0
alter @iprobe_c[acmag] = 1
ac dec 40 1k 10g
let t = tian({$cf_plot_v}.cf_vx_v, {$cf_plot_v}.cf_ip_v, v(ptail_m7), i(vprobe_c))
let t_db = db(t)
let t_ph = 180/pi*cph(t)
meas ac cf_t0 find t_db at=1k
meas ac cf_fc when t_db=0 fall=1
meas ac cf_ph find t_ph when t_db=0 fall=1
let pm_cmfb = 180 + cf_ph
let cf_fc_mhz = cf_fc/1e6
echo "t0_cmfb_db = $&cf_t0"
echo "fc_cmfb_mhz = $&cf_fc_mhz"
echo "pm_cmfb_deg = $&pm_cmfb"
.endc
.end
