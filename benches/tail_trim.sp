* BUNTA input-pair tail current after trim
* ----------------------------------------------------------------------
* tail_trim.sp  trimmed tail current and replica tracking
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

.control

* Device probes name schematic devices, which extraction renumbers, so
* only the schematic configuration runs this bench. A capacitance-only
* extraction leaves every DC current as it is, so the figures hold for
* the drawn tail too.

* ----------------------------------------------------------------------
* Trimmed die at the insertion
* ----------------------------------------------------------------------
* The trim leaves its codes applied, so the die is taken back to 27 C and
* 1.80 V with the tester on ibtest, as at the last reading of the trim.

reset
option temp = 27
alter vsupply dc = 1.8
alter vibtest dc = 0.9
set plot_before = $curplot
op
strcmp plot_same $curplot $plot_before
if $plot_same = 0
  echo "Error: the operating point after the trim did not run"
  quit 1
end

* Drain currents of the tail devices. They also carry the 4 uA that the
* replica's level shift returns into tail1, 0.2 % of the tail.
let tail_current = 1e99
let tail_current = @m.xbunta.xtail.xmfixed.msky130_fd_pr__nfet_01v8[id] + @m.xbunta.xtail.xmbit0.msky130_fd_pr__nfet_01v8[id] + @m.xbunta.xtail.xmbit1.msky130_fd_pr__nfet_01v8[id] + @m.xbunta.xtail.xmbit2.msky130_fd_pr__nfet_01v8[id]
let reading = -i(vibtest)
if tail_current > 1e98
  echo "Error: the tail current after the trim could not be computed"
  quit 1
end
if reading <= 0
  echo "Error: no replica current after the trim"
  quit 1
end

* ----------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------

let tail_ma       = 1e3*tail_current
let reading_ua    = 1e6*reading
let tail_error    = 100*(tail_ma/2.5 - 1)
let replica_error = 100*(tail_current/(32*reading) - 1)
echo "tail_trim_ma = $&tail_ma"
echo "reading_ua = $&reading_ua"
echo "tail_error_pct = $&tail_error"
echo "replica_error_pct = $&replica_error"
.endc
.end
