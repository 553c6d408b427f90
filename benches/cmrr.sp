* BUNTA common-mode to differential rejection after trim
* ----------------------------------------------------------------------
* cmrr.sp  substrate injection through both photodiodes at 10 MHz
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

* balanced differential test current
idiffp inp sub dc 0 ac 0.5
idiffn inn sub dc 0 ac 0.5 180

.include benches/slope_table.inc
.include benches/trim.inc

.control

* ----------------------------------------------------------------------
* Rejection at 10 MHz
* ----------------------------------------------------------------------
* cmrr_db = 20 log10(|Zdm| / |Zcm|), where Zdm = vod/id for a balanced
* id = ip - in, and Zcm = vod/icm for the substrate drive, with icm =
* (ip + in)/2 the mean photodiode current. The vsub branch carries
* ip + in, since the test currents are open during the substrate run.

* The dummy photodiode is run equal to the signal one, then 1 % above
* and 1 % below it, because a photodiode mismatch dC alone caps the
* rejection near C/dC.

* A failed analysis leaves the previous plot current, and a failed let
* leaves the vector as it was, so every figure starts as a sentinel.

set pd_index = 1
foreach pd_value 1p 1.01p 0.99p
  if $pd_index = 1
    set pd_name = equal
  end
  if $pd_index = 2
    set pd_name = dummy_high
  end
  if $pd_index = 3
    set pd_name = dummy_low
  end
  alter cpd_n = $pd_value

  * differential transimpedance
  alter @vsub[acmag] = 0
  alter @idiffp[acmag] = 0.5
  alter @idiffn[acmag] = 0.5
  set plot_before = $curplot
  ac lin 1 10meg 10meg
  strcmp plot_same $curplot $plot_before
  if $plot_same = 0
    echo "Error: the differential ac run did not run with the $pd_name dummy"
    quit 1
  end
  let zdm = -1
  let zdm = abs(v(outp) - v(outn))
  if zdm le 0
    echo "Error: no differential output in the differential run with the $pd_name dummy"
    quit 1
  end
  set dm_plot = $curplot

  * substrate through both photodiodes
  alter @idiffp[acmag] = 0
  alter @idiffn[acmag] = 0
  alter @vsub[acmag] = 1
  ac lin 1 10meg 10meg
  strcmp plot_same $curplot $dm_plot
  if $plot_same = 0
    echo "Error: the substrate ac run did not run with the $pd_name dummy"
    quit 1
  end
  let icm = -1
  let icm = abs(i(vsub))/2
  if icm le 0
    echo "Error: no substrate current in the substrate run with the $pd_name dummy"
    quit 1
  end
  let zcm = abs(v(outp) - v(outn))/icm

  * figures
  let cmrr = 1e99
  let zdm_db = 1e99
  let zcm_db = 1e99
  let cmrr = db({$dm_plot}.zdm/zcm)
  let zdm_db = db({$dm_plot}.zdm)
  let zcm_db = db(zcm)
  if abs(cmrr) + abs(zdm_db) + abs(zcm_db) > 1e98
    echo "Error: the rejection could not be computed with the $pd_name dummy"
    quit 1
  end

  if $pd_index = 1
    echo "zdm_10mhz_dbohm = $&zdm_db"
    echo "zcm_10mhz_dbohm = $&zcm_db"
    echo "cmrr_db = $&cmrr"
  else
    echo "cmrr_{$pd_name}_db = $&cmrr"
  end
  let pd_next = $pd_index + 1
  set pd_index = "$&pd_next"
end
.endc
.end
