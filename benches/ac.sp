* BUNTA transimpedance and bandwidth after trim
* ----------------------------------------------------------------------
* ac.sp  transimpedance, bandwidth and stack headroom
* ----------------------------------------------------------------------

.include spice/bunta.spice
.include benches/fixture.inc
xbunta inp inn outp outn mag0 mag1 mag2 slope0 slope1 slope2 ibtest vdd 0 bunta

* photocurrent out of the signal input
iph inp sub dc 0 ac 1

.include benches/slope_table.inc
.include benches/trim.inc

.control

* ----------------------------------------------------------------------
* Headroom at the trimmed operating point
* ----------------------------------------------------------------------

op
let sat_tail1 = @m.xbunta.xtail.xmfixed.msky130_fd_pr__nfet_01v8[vds] - @m.xbunta.xtail.xmfixed.msky130_fd_pr__nfet_01v8[vdsat]
let sat_sink = @m.xbunta.xfollower.xmsa.msky130_fd_pr__nfet_01v8[vds] - @m.xbunta.xfollower.xmsa.msky130_fd_pr__nfet_01v8[vdsat]
let sat_m2 = @m.xbunta.xcore.xm2a.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xbunta.xcore.xm2a.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let sat_m7 = @m.xbunta.xcore.xm7.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xbunta.xcore.xm7.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let v_tail1 = v(xbunta.tail1)
let v_ocm = (v(outp) + v(outn))/2
echo "sat_tail1_v = $&sat_tail1"
echo "sat_sink_v = $&sat_sink"
echo "sat_m2_v = $&sat_m2"
echo "sat_m7_v = $&sat_m7"
echo "tail1_v = $&v_tail1"
echo "ocm_v = $&v_ocm"

* ----------------------------------------------------------------------
* Differential transimpedance
* ----------------------------------------------------------------------

ac dec 40 1meg 3g
let zt = db(v(outp) - v(outn))
meas ac zt_mid find zt at=1meg
let zt_edge = zt_mid - 3
meas ac f3db when zt=zt_edge fall=1
meas ac zt_peak max zt
let bw = f3db/1e6
let peaking = zt_peak - zt_mid
echo "zt_dbohm = $&zt_mid"
echo "bw_mhz = $&bw"
echo "peaking_db = $&peaking"
.endc
.end
