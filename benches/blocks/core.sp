* core, followers and CMFB with an ideal tail and nbias
* ----------------------------------------------------------------------
* core.sp  core block alone, with its neighbours as load
* ----------------------------------------------------------------------

.param itail=2.5m
vsupply vdd 0 {vdd}
vsub    sub 0 0

* photodiodes, signal out of inp only
cpd_p inp sub 1p
cpd_n inn sub 1p
iph   inp sub dc 0 ac 1

* blocks under test
xcore     inp inn inp inn d1p d1n tail1 g2p g2n ptail outp outn vdd 0 bunta_core
xfollower d1p d1n g2p g2n nbias vdd 0 bunta_follower
xcmfb     outp outn vocm ptail nbias pd pdb vdd 0 bunta_cmfb

* stand-ins for the bias generator and tail DAC
itail tail1 0 {itail}
inb   vdd nbias 20u
vvocm vocm 0 0.45
vpd   pd   0 0
vpdb  pdb  0 {vdd}
xmnb  nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.2 as=1.2 pd=10 ps=10

* limiting-amplifier inputs
xclp outp 0 sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
xcln outn 0 sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07

.control
op
echo "vd1 = $&v(d1p)"
echo "vtail1 = $&v(tail1)"
echo "vg2 = $&v(g2p)"
echo "vs2 = $&v(xcore.s2)"
echo "vptail = $&v(ptail)"
echo "vctl = $&v(xcmfb.vctl)"
echo "vocm = $&v(vocm)"
echo "vcm = $&v(xcmfb.cm)"
echo "vts = $&v(xcmfb.ts)"
echo "vota = $&v(xcmfb.ota)"
let imc = @m.xcmfb.xmc.msky130_fd_pr__nfet_01v8_lvt[id]*1e6
echo "imc_ua = $&imc"
let im7 = @m.xcore.xm7.msky130_fd_pr__pfet_01v8_lvt[id]*1e6
echo "im7_ua = $&im7"
echo "voutp = $&v(outp)"
echo "voutn = $&v(outn)"
let idd = -i(vsupply)*1000
echo "idd_ma = $&idd"
let m1 = @m.xcore.xm1a.msky130_fd_pr__nfet_01v8[vds] - @m.xcore.xm1a.msky130_fd_pr__nfet_01v8[vdsat]
let ms = @m.xfollower.xmsa.msky130_fd_pr__nfet_01v8[vds] - @m.xfollower.xmsa.msky130_fd_pr__nfet_01v8[vdsat]
let m2 = @m.xcore.xm2a.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xcore.xm2a.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let m7 = @m.xcore.xm7.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xcore.xm7.msky130_fd_pr__pfet_01v8_lvt[vdsat]
echo "margin_m1 = $&m1"
echo "margin_sink = $&ms"
echo "margin_m2 = $&m2"
echo "margin_m7 = $&m7"
let gm1 = @m.xcore.xm1a.msky130_fd_pr__nfet_01v8[gm]*1000
echo "gm1_ms = $&gm1"
echo "vdsat_m2 = $&@m.xcore.xm2a.msky130_fd_pr__pfet_01v8_lvt[vdsat]"
echo "vdsat_m7 = $&@m.xcore.xm7.msky130_fd_pr__pfet_01v8_lvt[vdsat]"
ac dec 40 1meg 3g
let zt = db(v(outp) - v(outn))
.include benches/bandwidth.inc
let ph = 180/pi*cph(v(outp)-v(outn))
meas ac ph0 find ph at=1meg
echo "zt_dbohm = $&zt_mid"
let bwm = f3db/1e6
echo "bw_mhz = $&bwm"
echo "phase_1meg = $&ph0"
meas ac pk max zt
let pkd = pk - zt_mid
echo "peak_db = $&pkd"
.endc
.end
