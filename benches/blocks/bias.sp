* BUNTA bias generator alone, tail diode as load
* ----------------------------------------------------------------------
* bias.sp  cell currents and slope mix against temperature
* ----------------------------------------------------------------------

.include spice/bunta.spice

.param slope=4
.param slope0 = {slope - 2*floor(slope/2)}
.param slope1 = {floor(slope/2) - 2*floor(slope/4)}
.param slope2 = {floor(slope/4)}

vsupply vdd 0 dc {vdd} pwl(0 0 1u {vdd})
vs0 s0 0 {vdd*slope0}
vs1 s1 0 {vdd*slope1}
vs2 s2 0 {vdd*slope2}

* block under test
vpd pd 0 0
xbias s0 s1 s2 pd pdb nsum nbias vocm vdd 0 bunta_bias

* tail diode of bunta_tail as load
xdiode nsum nsum 0 0 sky130_fd_pr__nfet_01v8 w=2.4 l=0.5 nf=1 ad=0.7 as=0.7 pd=5.6 ps=5.6

.control
foreach code 0 4 7
  alterparam slope = $code
  reset
  foreach t -40 27 125
    option temp = $t
    op
    let icgm = @m.xbias.xmp2.msky130_fd_pr__pfet_01v8_lvt[id]*-1e6
    let ivgs = @m.xbias.xmpa.msky130_fd_pr__pfet_01v8_lvt[id]*-1e6
    let iref = @m.xdiode.msky130_fd_pr__nfet_01v8[id]*1e6
    let istc = @m.xbias.xstart_cgm.msky130_fd_pr__nfet_01v8[id]*1e6
    let istv = @m.xbias.xstart_vgs.msky130_fd_pr__nfet_01v8[id]*1e6
    let istr = @m.xbias.xstart_ref.msky130_fd_pr__nfet_01v8[id]*1e6
    echo "nodes gv $&v(xbias.gv) nd $&v(xbias.nd) nv $&v(xbias.nv) sx $&v(xbias.sx_vgs)"
    echo "code $code temp $t icgm_ua = $&icgm ivgs_ua = $&ivgs iref_ua = $&iref start_cgm_ua = $&istc start_vgs_ua = $&istv start_ref_ua = $&istr nsum = $&v(nsum) nbias = $&v(nbias) vocm = $&v(vocm)"

    * cell currents at the insertion temperature
    if $code = 4
      if $t = 27
        let icgm_27 = -icgm
        let ivgs_27 = -ivgs
        echo "icgm_ua = $&icgm_27"
        echo "ivgs_ua = $&ivgs_27"
      end
    end
  end
end

* start-up and settling from a 1 us supply ramp
alterparam slope = 4
reset
option temp = 27
save v(xbias.nd) v(vocm) @m.xbias.xmp2.msky130_fd_pr__pfet_01v8_lvt[id] @m.xbias.xmpa.msky130_fd_pr__pfet_01v8_lvt[id]
tran 2n 6u
meas tran icgm_end avg @m.xbias.xmp2.msky130_fd_pr__pfet_01v8_lvt[id] from=5u to=6u
meas tran ivgs_end avg @m.xbias.xmpa.msky130_fd_pr__pfet_01v8_lvt[id] from=5u to=6u
meas tran nd_low min v(xbias.nd) from=5u to=6u
meas tran nd_high max v(xbias.nd) from=5u to=6u
meas tran vocm_end avg v(vocm) from=5u to=6u
.endc
.end
