* ----------------------------------------------------------------------
* running.inc  running-state levels of bunta from a nodeset op
* ----------------------------------------------------------------------
* Follows trim.inc, so the op is the trimmed circuit at the corner. The
* levels are the running state held by the nodesets, never the final
* value of a transient, so a cell that stays off cannot pass. Each is a
* voltage on a labelled net, so the benches run on drawn cells too. The
* tail is the drop across RD, which carries the drain current while RF
* carries none. The constant-gm current is the voltage on XRCGM and the
* VSG/R current the drop across XRVGS.

* running state of both bias cells and the reference, from an op at tt
* Every net named here must carry a label in the layout of its cell.
* ngspice drops a nodeset on a net that it cannot find with no more than
* a warning, so the control block reads each net back after the op.
.nodeset v(xbunta.xbias.ng)   = 0.84
.nodeset v(xbunta.xbias.pg)   = {vdd - 0.80}
.nodeset v(xbunta.xbias.gv)   = {vdd - 0.56}
.nodeset v(xbunta.xbias.nd)   = 0.87
.nodeset v(xbunta.xbias.nv)   = 0.51
.nodeset v(xbunta.xbias.refp) = {vdd - 0.82}
.nodeset v(xbunta.xbias.refm) = {vdd - 0.81}
.nodeset v(xbunta.xbias.qa)   = 0.69
.nodeset v(xbunta.xbias.qb)   = 0.69
.nodeset v(xbunta.xbias.reft) = 0.25
.nodeset v(xbunta.xbias.refn) = 0.70
.nodeset v(xbunta.vocm)       = 0.45

.control

set plot_before = $curplot
op
strcmp plot_same $curplot $plot_before
if $plot_same = 0
  echo "Error: the reference operating point did not run"
  quit 1
end

* nodeset nets, as listed above
foreach net xbunta.xbias.ng xbunta.xbias.pg xbunta.xbias.gv xbunta.xbias.nd xbunta.xbias.nv xbunta.xbias.refp xbunta.xbias.refm xbunta.xbias.qa xbunta.xbias.qb xbunta.xbias.reft xbunta.xbias.refn xbunta.vocm
  let nodeset_level = 1e99
  let nodeset_level = v($net)
  if nodeset_level > 1e98
    echo "Error: the nodeset net $net is missing, so ngspice ignored its nodeset"
    quit 1
  end
end

* sentinels
let reference_tail = -1e99
let reference_cgm  = -1e99
let reference_vgs  = -1e99
let reference_vocm = -1e99
let reference_ocm  = -1e99
let reference_tail = v(vdd) - (v(xbunta.d1p) + v(xbunta.d1n))/2
let reference_cgm  = v(xbunta.xbias.rs)
let reference_vgs  = v(vdd) - v(xbunta.xbias.gv)
let reference_vocm = v(xbunta.vocm)
let reference_ocm  = (v(outp) + v(outn))/2

* floors, about a tenth of the running drops and 0.3 V of VOCM
if reference_tail < 0.03 or reference_cgm < 0.015 or reference_vgs < 0.06 or reference_vocm < 0.3 or reference_ocm < 0.3
  echo "Error: the operating point did not find both bias cells, the reference and the tail running"
  quit 1
end

set reference_tail = "$&reference_tail"
set reference_cgm  = "$&reference_cgm"
set reference_vgs  = "$&reference_vgs"
set reference_vocm = "$&reference_vocm"
set reference_ocm  = "$&reference_ocm"

let ocm_error_pct = 100*(reference_ocm/0.45 - 1)
echo "reference_rd_drop_v = $&reference_tail"
echo "reference_rcgm_v = $&reference_cgm"
echo "reference_rvgs_v = $&reference_vgs"
echo "vocm_v = $&reference_vocm"
echo "ocm_v = $&reference_ocm"
echo "ocm_error_pct = $&ocm_error_pct"
.endc
