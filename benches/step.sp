* BUNTA photocurrent step response after trim
* ----------------------------------------------------------------------
* step.sp  overshoot, rise and settling of a 5 uA step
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

* photocurrent out of the signal input, 50 % point at 20 ns
iph inp sub pwl(0 0 19.75n 0 20.25n 5u)

.include benches/slope_table.inc
.include benches/trim.inc

.control

* ----------------------------------------------------------------------
* Step
* ----------------------------------------------------------------------

* A failed analysis leaves the previous plot current, and a failed meas
* leaves the vector as it was, so every measure starts as a sentinel.
save v(outp) v(outn)
set plot_before = $curplot
tran 20p 300n 0 50p
strcmp plot_same $curplot $plot_before
if $plot_same = 0
  echo "Error: the transient did not run"
  quit 1
end
if time[length(time) - 1] < 299.9n
  echo "Error: the transient stopped short of 300 ns"
  quit 1
end

* levels
let vdiff = v(outp) - v(outn)
let step_before = 1e99
let step_final = 1e99
let step_peak = 1e99
meas tran step_before avg vdiff from=10n to=19n
meas tran step_final  avg vdiff from=280n to=300n
meas tran step_peak   max vdiff from=20n to=300n
if abs(step_before) + abs(step_final) + abs(step_peak) > 1e98
  echo "Error: a level measure of the step failed"
  quit 1
end
let step_size = step_final - step_before

* ----------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------
* The step is taken from the input's 50 % point. Settling is the last
* time the output lies outside 2 % of the step around its final value.

if step_size le 0
  echo "Error: the output fell with light on inp"
  quit 1
end

let level10 = step_before + 0.1*step_size
let level90 = step_before + 0.9*step_size
let cross10 = -1
let cross90 = -1
meas tran cross10 when vdiff=$&level10 rise=1 td=20n
meas tran cross90 when vdiff=$&level90 rise=1 td=20n
if cross10 < 0 or cross90 < 0
  echo "Error: the output did not cross 10 % and 90 % of the step"
  quit 1
end
let rise_ns = (cross90 - cross10)*1e9
let overshoot_pct = 100*(step_peak - step_final)/step_size

let outside = (time gt 20n)*(abs(vdiff - step_final) gt 0.02*step_size)
let index = vector(length(time))
let last_out = vecmax(index*outside)
if last_out = 0
  echo "Error: the output never left the settling band"
  quit 1
end
if last_out ge length(time) - 1
  echo "Error: the output did not settle within the run"
  quit 1
end
let settle_ns = (time[last_out + 1] - 20n)*1e9

let step_mv = step_size*1e3
echo "step_mv = $&step_mv"
echo "rise_ns = $&rise_ns"
echo "overshoot_pct = $&overshoot_pct"
echo "settle_ns = $&settle_ns"
.endc
.end
