* ----------------------------------------------------------------------
* settle.inc  settling of the five running levels in a transient
* ----------------------------------------------------------------------
* Follows running.inc and a transient of the current plot that saved
* v(vdd), v(outp), v(outn), v(xbunta.d1p), v(xbunta.d1n), v(xbunta.vocm),
* v(xbunta.xbias.rs) and v(xbunta.xbias.gv). Takes settle_name, the
* time settle_from that settling counts from and the run's settle_stop,
* and leaves the settling time in us in settle_result.

.control

* run complete
let points = length(time)
if time[points - 1] < 0.999*$settle_stop
  echo "Error: the $settle_name run stopped early"
  quit 1
end

* the five quantities
let trace_tail = v(vdd) - (v(xbunta.d1p) + v(xbunta.d1n))/2
let trace_cgm  = v(xbunta.xbias.rs)
let trace_vgs  = v(vdd) - v(xbunta.xbias.gv)
let trace_vocm = v(xbunta.vocm)
let trace_ocm  = (v(outp) + v(outn))/2

* running levels
let target_tail = $reference_tail
let target_cgm  = $reference_cgm
let target_vgs  = $reference_vgs
let target_vocm = $reference_vocm
let target_ocm  = $reference_ocm

* A quantity still outside its 2 % band at the last point is given the
* whole run length.
let index = vector(points)
let settle_run = 0
foreach quantity tail cgm vgs vocm ocm
  let trace    = trace_$quantity
  let target   = target_$quantity
  let outside  = abs(trace - target) gt 0.02*abs(target)
  let last_out = vecmax(index*outside)
  if last_out ge points - 1
    let settle = $settle_stop*1e6
  else
    let settle = max(0, (time[last_out + 1] - $settle_from)*1e6)
  end
  echo "settle_{$settle_name}_{$quantity}_us = $&settle"
  if settle > settle_run
    let settle_run = settle
  end
end
echo "settle_{$settle_name}_us = $&settle_run"
set settle_result = "$&settle_run"
.endc
