* ----------------------------------------------------------------------
* tian.inc  loop gain and phase margin from Tian probes
* ----------------------------------------------------------------------
* Included once for each loop, right after the loop's two ac runs, with
* the current injection run as the current plot. It reads
*   tian_name   prefix of its measures, as dm in dm_t0
*   tian_plot   plot of the voltage injection run
*   tian_node   injection node, the gate side of the probe
*   tian_probe  voltage probe
*   tian_low    frequency of the low-frequency gain
* and leaves tian_gain_db, tian_phase_deg, tian_t0_db and tian_peak_db,
* and tian_fc_mhz and tian_pm_deg where the gain falls through 0 dB.

.control

* Tian's loop gain from a voltage and a current injection at one probe
define tian(vx_v, ip_v, vx_i, ip_i) -1/(1 - 1/(2*(ip_v*vx_i - vx_v*ip_i) + vx_v + ip_i))

* Both runs must have made plots of their own. A failed second run would
* leave the first one current, and the formula would take one run twice.
* strcmp gives 0 for equal names
strcmp tian_same $curplot $tian_plot
if $tian_same = 0
  echo "Error: the current injection run of loop $tian_name did not run"
  quit 1
end

* loop gain
let tian_gain      = tian({$tian_plot}.v($tian_node), {$tian_plot}.i($tian_probe), v($tian_node), i($tian_probe))
let tian_gain_db   = db(tian_gain)
let tian_phase_deg = 180/pi*cph(tian_gain)

* low-frequency gain
meas ac {$tian_name}_t0 find tian_gain_db at=$tian_low
let tian_t0_db   = {$tian_name}_t0
let tian_peak_db = vecmax(tian_gain_db)

* 0 dB crossing and phase margin
* A loop whose gain stays below one has no crossing to measure, so its
* margin vectors are left out and a figure printed from them is empty.
if tian_peak_db > 0
  meas ac {$tian_name}_fc when tian_gain_db=0 fall=1
  meas ac {$tian_name}_ph find tian_phase_deg when tian_gain_db=0 fall=1
  let tian_fc_mhz = {$tian_name}_fc/1e6
  let tian_pm_deg = 180 + {$tian_name}_ph
end
.endc
