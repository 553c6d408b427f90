* BUNTA supply current after trim
* ----------------------------------------------------------------------
* supply.sp  mean supply current over 1 us without light
* ----------------------------------------------------------------------

.include spice/bunta.spice
.include benches/fixture.inc
xbunta inp inn outp outn mag0 mag1 mag2 slope0 slope1 slope2 ibtest vdd 0 bunta

* no light
iph inp sub dc 0

.include benches/slope_table.inc
.include benches/trim.inc

.control

* ----------------------------------------------------------------------
* Idle supply current
* ----------------------------------------------------------------------
* The transient starts from the trimmed operating point. The replica
* current comes from the tester, so it is not in vsupply.

save i(vsupply) v(outp) v(outn)
tran 1n 1u 0 10n
meas tran supply_mean avg i(vsupply) from=0 to=1u
let idd_ma = -supply_mean*1e3
let ocm_end = (v(outp)[length(time) - 1] + v(outn)[length(time) - 1])/2
echo "idd_ma = $&idd_ma"
echo "ocm_end_v = $&ocm_end"
.endc
.end
