* Tian probes around two matched loops of known margin
* ----------------------------------------------------------------------
* tian_known.sp  loop bench probes on a known loop
* ----------------------------------------------------------------------
* Two inverting halves arranged like the core, each with its feedback
* resistor from its output to its own input. Ideal elements, no models.
* The figures are checked against the known answer in tests/loop.test.

* ----------------------------------------------------------------------
* Known answer
* ----------------------------------------------------------------------
* Each half sinks g*v(in) from its output, which returns it through
* ro || co and rf into cin, so a transconductance g has the loop gain
*   T(s) = g*ro / (1 + b*s + a*s^2)
*   a    = ro*co*rf*cin           = 1.5e-17 s^2
*   b    = ro*co + rf*cin + ro*cin = 1.35e-8 s
* Antiphase probes see g = gd (T0 = 10), in-phase probes g = gc
* (T0 = 0.02). |T| = 1 at w^2 = u with a^2 u^2 + (b^2 - 2a) u + 1 - T0^2
* = 0, where the margin is 180 - atan2(b*w, 1 - a*w^2):
*   set a  1.5e-17
*   set b  1.35e-8
*   set t0 10.0
*   set p  [expr {$b*$b - 2*$a}]
*   set w  [expr {sqrt((-$p + sqrt($p*$p + 4*$a*$a*($t0*$t0 - 1)))/(2*$a*$a))}]
*   puts   "[expr {$w/2/acos(-1)/1e6}] [expr {180 - atan2($b*$w, 1 - $a*$w*$w)*180/acos(-1)}]"
* gives fc = 101.447 MHz and PM = 59.373 deg for the differential loop.
* The common-mode loop stays at 20*log10(0.02) = -33.979 dB and below.
*
* One probe in path a, with path b closed, breaks both loops of half a
* but leaves the loop of half b, so 1 + T = (1 + Td)(1 + Tc)/(1 + (Td +
* Tc)/2). At low frequency that is T = 0.8669 (-1.241 dB), not 20 dB,
* and with Td*Tc < 1 it never reaches 0 dB.

.param gd  = 10m
.param gc  = 20u
.param ro  = 1k
.param co  = 1.5p
.param rf  = 5k
.param cin = 2p

* ----------------------------------------------------------------------
* Two matched halves
* ----------------------------------------------------------------------

* pair, differential transconductance
gpair_p outp 0 inp inn {gd/2}
gpair_n outn 0 inn inp {gd/2}

* tail, common-mode transconductance
gtail_pp outp 0 inp 0 {gc/2}
gtail_pn outp 0 inn 0 {gc/2}
gtail_np outn 0 inn 0 {gc/2}
gtail_nn outn 0 inp 0 {gc/2}

* output loads
ro_p outp 0 {ro}
ro_n outn 0 {ro}
co_p outp 0 {co}
co_n outn 0 {co}

* feedback resistors
rf_p outp fbp {rf}
rf_n outn fbn {rf}

* input capacitances
cin_p inp 0 {cin}
cin_n inn 0 {cin}

* matched probes, gate side is the injection node
vprobe_a inp fbp dc 0 ac 0
vprobe_b inn fbn dc 0 ac 0
iprobe_a 0 inp dc 0 ac 0
iprobe_b 0 inn dc 0 ac 0

.control

* ----------------------------------------------------------------------
* Differential loop, probes in antiphase
* ----------------------------------------------------------------------

alter @vprobe_a[acmag] = 1
alter @vprobe_b[acmag] = 1
alter @vprobe_b[acphase] = 180
ac dec 40 1k 10g
set tian_plot = $curplot
alter @vprobe_a[acmag] = 0
alter @vprobe_b[acmag] = 0
alter @iprobe_a[acmag] = 1
alter @iprobe_b[acmag] = 1
alter @iprobe_b[acphase] = 180
ac dec 40 1k 10g
set tian_name  = dm
set tian_node  = inp
set tian_probe = vprobe_a
set tian_low   = 1k
.endc

.include ../../benches/tian.inc

.control
echo "t0_feedback_db = $&tian_t0_db"
echo "fc_feedback_mhz = $&tian_fc_mhz"
echo "pm_feedback_deg = $&tian_pm_deg"

* ----------------------------------------------------------------------
* Common-mode loop, probes in phase
* ----------------------------------------------------------------------

alter @iprobe_a[acmag] = 0
alter @iprobe_b[acmag] = 0
alter @vprobe_a[acmag] = 1
alter @vprobe_b[acmag] = 1
alter @vprobe_b[acphase] = 0
ac dec 40 1k 10g
set tian_plot = $curplot
alter @vprobe_a[acmag] = 0
alter @vprobe_b[acmag] = 0
alter @iprobe_a[acmag] = 1
alter @iprobe_b[acmag] = 1
alter @iprobe_b[acphase] = 0
ac dec 40 1k 10g
set tian_name  = cm
set tian_node  = inp
set tian_probe = vprobe_a
set tian_low   = 1k
.endc

.include ../../benches/tian.inc

.control
meas ac cm_tmax max tian_gain_db
echo "t0_stage1_cm_db = $&tian_t0_db"
echo "t_max_stage1_cm_db = $&cm_tmax"
if cm_tmax > 0
  echo "fc_stage1_cm_mhz = $&tian_fc_mhz"
  echo "pm_stage1_cm_deg = $&tian_pm_deg"
end

* ----------------------------------------------------------------------
* One probe in path a, path b closed
* ----------------------------------------------------------------------

alter @iprobe_a[acmag] = 0
alter @iprobe_b[acmag] = 0
alter @vprobe_a[acmag] = 1
ac dec 40 1k 10g
set tian_plot = $curplot
alter @vprobe_a[acmag] = 0
alter @iprobe_a[acmag] = 1
ac dec 40 1k 10g
set tian_name  = single
set tian_node  = inp
set tian_probe = vprobe_a
set tian_low   = 1k
.endc

.include ../../benches/tian.inc

.control
meas ac single_tmax max tian_gain_db
echo "t0_single_db = $&tian_t0_db"
echo "t_max_single_db = $&single_tmax"
if single_tmax > 0
  echo "fc_single_mhz = $&tian_fc_mhz"
  echo "pm_single_deg = $&tian_pm_deg"
end
.endc
.end
