* BUNTA common-mode to differential rejection after trim
* ----------------------------------------------------------------------
* cmrr.sp  substrate injection through both photodiodes at 10 MHz
* ----------------------------------------------------------------------

.include spice/bunta.spice
.include benches/fixture.inc
xbunta inp inn outp outn mag0 mag1 mag2 slope0 slope1 slope2 ibtest vdd 0 bunta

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

* differential transimpedance
ac lin 1 10meg 10meg
let zdm = abs(v(outp) - v(outn))
set dm_plot = $curplot

* substrate through both photodiodes
alter @idiffp[acmag] = 0
alter @idiffn[acmag] = 0
alter @vsub[acmag] = 1
ac lin 1 10meg 10meg
let icm = abs(i(vsub))/2
let zcm = abs(v(outp) - v(outn))/icm

let cmrr = db({$dm_plot}.zdm/zcm)
let zdm_db = db({$dm_plot}.zdm)
let zcm_db = db(zcm)
echo "zdm_10mhz_dbohm = $&zdm_db"
echo "zcm_10mhz_dbohm = $&zcm_db"
echo "cmrr_db = $&cmrr"
.endc
.end
