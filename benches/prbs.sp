* BUNTA PRBS7 records at 150 Mb/s after trim
* ----------------------------------------------------------------------
* prbs.sp  bit errors of 2 uA and 8 uA PRBS7 records
* ----------------------------------------------------------------------

.include spice/bunta.spice
.include benches/fixture.inc
xbunta inp inn outp outn mag0 mag1 mag2 slope0 slope1 slope2 ibtest vdd 0 bunta

* photocurrent out of the signal input, the pattern times the gain
.include benches/prbs7.inc
gph inp sub prbs 0 2u

.include benches/slope_table.inc
.include benches/trim.inc

.control

* ----------------------------------------------------------------------
* Pattern
* ----------------------------------------------------------------------

save v(outp) v(outn) v(prbs)

if length(prbs_sent) ne 127
  echo "Error: prbs7.inc holds no full PRBS7 period"
  quit 1
end

* first rising edge inside the record, the reference for the delay
let edge_bit = 1
while prbs_sent[edge_bit] - prbs_sent[edge_bit - 1] lt 0.5
  let edge_bit = edge_bit + 1
end
set edge_bit = "$&edge_bit"

set total_errors = 0
set first_bit_ok = 1
set eye = 1e9

* ----------------------------------------------------------------------
* Records
* ----------------------------------------------------------------------
* Each record is decided on its own against its own mean. A record whose
* output shows no rising crossing within two bits of the reference edge
* is inverted or dead, and counts as all errors.

foreach record 2ua 8ua
  alter @gph[gain] = $record
  tran 50p $&prbs_end_time 0 100p

  let bit = prbs_bit_time
  let start = prbs_record_start
  let stop = start + 127*bit
  let vdiff = v(outp) - v(outn)
  meas tran record_mean avg vdiff from=$&start to=$&stop

  let points = length(time)
  let index = vector(points)
  let last = points - 1

  * delay of the output's crossing of the mean behind the reference edge
  let edge = start + $edge_bit*bit
  let at = vecmin(index + 1e12*(time lt edge))
  let v_edge = vdiff[at - 1] + (vdiff[at] - vdiff[at - 1])*(edge - time[at - 1])/(time[at] - time[at - 1])
  let window = (time gt edge)*(time lt edge + 2*bit)*(vdiff gt record_mean)
  let crossings = vecmax(window)
  if v_edge ge record_mean
    let crossings = 0
  end

  let errors = 127
  let first_ok = 0
  let eye_v = 0
  let delay = 0
  if crossings gt 0
    let at = vecmin(index + 1e12*(1 - window))
    let crossing = time[at - 1] + (record_mean - vdiff[at - 1])*(time[at] - time[at - 1])/(vdiff[at] - vdiff[at - 1])
    let delay = crossing - edge

    * decisions at the bit centres, moved by the delay
    let errors = 0
    let eye_v = 1e9
    let k = 0
    while k lt 127
      let instant = start + (k + 0.5)*bit + delay
      if instant ge time[last]
        echo "Error: decision instant beyond the end of the record"
        quit 1
      end
      let at = vecmin(index + 1e12*(time lt instant))
      let sample = vdiff[at - 1] + (vdiff[at] - vdiff[at - 1])*(instant - time[at - 1])/(time[at] - time[at - 1])
      let decided = sample gt record_mean
      let errors = errors + abs(decided - prbs_sent[k])
      let eye_v = min(eye_v, abs(sample - record_mean))
      if k eq 0
        let first_ok = decided eq prbs_sent[0]
      end
      let k = k + 1
    end
    if first_ok eq 0
      let errors = 127
    end
  else
    echo "no rising output crossing behind the reference edge, record $record counted as all errors"
  end

  let delay_ns = delay*1e9
  let swing_mv = (vecmax(vdiff) - vecmin(vdiff))*1e3
  echo "errors_$record = $&errors"
  echo "delay_{$record}_ns = $&delay_ns"
  echo "swing_{$record}_mv = $&swing_mv"

  let total = $total_errors + errors
  set total_errors = "$&total"
  let both_ok = $first_bit_ok*first_ok
  set first_bit_ok = "$&both_ok"
  let smallest = min($eye, eye_v*1e3)
  set eye = "$&smallest"
end

* ----------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------

echo "errors = $total_errors"
echo "first_bit_ok = $first_bit_ok"
echo "eye_mv = $eye"
.endc
.end
