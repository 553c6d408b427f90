* BUNTA PRBS7 records at 150 Mb/s after trim
* ----------------------------------------------------------------------
* prbs.sp  bit errors of 2 uA and 8 uA PRBS7 records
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

* photocurrent out of the signal input, pattern times the peak
.include benches/prbs7.inc
gph inp sub prbs 0 2u

.include benches/slope_table.inc
.include benches/trim.inc

.control

* ----------------------------------------------------------------------
* Pattern
* ----------------------------------------------------------------------

save v(outp) v(outn)

if length(prbs_sent) ne 127
  echo "Error: prbs7.inc holds no full PRBS7 period"
  quit 1
end

* first rising edge of the record, the delay reference
let edge_bit = 1
while prbs_sent[edge_bit] - prbs_sent[edge_bit - 1] lt 0.5
  let edge_bit = edge_bit + 1
end
set edge_bit = "$&edge_bit"

set total_errors = 0
set first_bit_ok = 1

* ----------------------------------------------------------------------
* Records
* ----------------------------------------------------------------------
* Each record is decided against its own mean. A record whose output
* does not rise through the mean within two bits of the reference edge
* is inverted or dead, and every bit of it counts as an error.

foreach peak 2 8
  let peak_current = $peak*1e-6
  set peak_value = "$&peak_current"
  alter @gph[gain] = $peak_value
  set plot_before = $curplot
  tran 50p $&prbs_end_time 0 100p
  strcmp plot_same $curplot $plot_before
  if $plot_same = 0
    echo "Error: the $peak uA record did not run"
    quit 1
  end
  if time[length(time) - 1] < 0.999*prbs_end_time
    echo "Error: the $peak uA record stopped early"
    quit 1
  end

  let bit = prbs_bit_time
  let start = prbs_record_start
  let stop = start + 127*bit
  let vdiff = v(outp) - v(outn)
  let points = length(time)
  let index = vector(points)
  let last = points - 1

  * time average over the period
  let interval = time[1,last] - time[0,last - 1]
  let middle = (time[1,last] + time[0,last - 1])/2
  let inside = (middle gt start)*(middle lt stop)
  let area = (vdiff[1,last] + vdiff[0,last - 1])*interval/2
  let record_mean = mean(area*inside)/mean(interval*inside)

  * output delay behind the reference edge
  let edge = start + $edge_bit*bit
  let at = vecmin(index + 1e12*(time lt edge))
  let v_edge = vdiff[at - 1] + (vdiff[at] - vdiff[at - 1])*(edge - time[at - 1])/(time[at] - time[at - 1])
  let window = (time gt edge)*(time lt edge + 2*bit)*(vdiff gt record_mean)
  let locked = vecmax(window)
  if v_edge ge record_mean
    let locked = 0
  end

  let errors = 127
  let first_ok = 0
  if locked gt 0
    let at = vecmin(index + 1e12*(1 - window))
    let crossing = time[at - 1] + (record_mean - vdiff[at - 1])*(time[at] - time[at - 1])/(vdiff[at] - vdiff[at - 1])
    let delay = crossing - edge

    * decisions at the bit centres, moved by the delay
    let errors = 0
    let lowest_one = 1e9
    let highest_zero = -1e9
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
      if prbs_sent[k] gt 0.5
        let lowest_one = min(lowest_one, sample)
      else
        let highest_zero = max(highest_zero, sample)
      end
      if k eq 0
        let first_ok = decided eq prbs_sent[0]
      end
      let k = k + 1
    end

    * first bit wrong, whole record wrong
    if first_ok eq 0
      let errors = 127
    end

    let eye_mv = (lowest_one - highest_zero)*1e3
    let delay_ns = delay*1e9
    echo "eye_{$peak}ua_mv = $&eye_mv"
    echo "delay_{$peak}ua_ns = $&delay_ns"
  else
    echo "record $peak uA: no rising output crossing behind the reference edge, every bit counted as an error"
  end

  let swing_mv = (vecmax(vdiff) - vecmin(vdiff))*1e3
  echo "errors_{$peak}ua = $&errors"
  echo "first_bit_{$peak}ua = $&first_ok"
  echo "swing_{$peak}ua_mv = $&swing_mv"

  let total = $total_errors + errors
  set total_errors = "$&total"
  let both_ok = $first_bit_ok*first_ok
  set first_bit_ok = "$&both_ok"
end

* ----------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------

echo "errors = $total_errors"
echo "first_bit_ok = $first_bit_ok"
.endc
.end
