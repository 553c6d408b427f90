* BUNTA common-mode to differential rejection after trim
* ----------------------------------------------------------------------
* cmrr.sp  substrate injection through both photodiodes at 10 MHz
* ----------------------------------------------------------------------

.include spice/bunta.spice
.include benches/fixture.inc
xbunta inp inn outp outn mag0 mag1 mag2 slope0 slope1 slope2 ibtest vdd 0 bunta

* photocurrent out of the signal input
iph inp sub dc 0 ac 1

.include benches/slope_table.inc
.include benches/trim.inc

.control

* differential transimpedance, light on inp
ac lin 1 10meg 10meg
let zdm = abs(v(outp) - v(outn))
set dm_plot = $curplot

* common-mode current from the substrate through both photodiodes
alter @iph[acmag] = 0
alter @vsub[acmag] = 1
ac lin 1 10meg 10meg
let icm = abs((v(sub) - (v(inp) + v(inn))/2)*2*pi*frequency*1p)
let zcm = abs(v(outp) - v(outn))/icm
let cmrr = db({$dm_plot}.zdm/zcm)
let zdm_db = db({$dm_plot}.zdm)
echo "zdm_10mhz_dbohm = $&zdm_db"
echo "cmrr_db = $&cmrr"
.endc
.end
