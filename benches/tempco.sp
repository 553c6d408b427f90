* BUNTA bandwidth against temperature after trim
* ----------------------------------------------------------------------
* tempco.sp  bandwidth from -40 to 125 C and its slope at 50 C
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

* photocurrent out of the signal input
iph inp sub dc 0 ac 1

.include benches/slope_table.inc
.include benches/trim.inc

.control

* A failed ac leaves the previous plot current, where a meas would find
* the last temperature's figure again, and a failed meas or let leaves
* its vector as it was. So every sweep is checked to be new and whole,
* and every measure starts as a sentinel.
set sweep_stop = 3g

* ----------------------------------------------------------------------
* Bandwidth at eight temperatures, trimmed codes
* ----------------------------------------------------------------------

set temps = ( -40 -15 10 27 50 75 100 125 )
set labels = ( m40 m15 p10 p27 p50 p75 p100 p125 )
set index = 1
set bw_low = 1e12
set bw_high = 0
while $index <= 8
  set t = $temps[$index]
  set label = $labels[$index]
  option temp = $t

  * sweep
  set plot_before = $curplot
  ac dec 40 1meg $sweep_stop
  strcmp plot_same $curplot $plot_before
  if $plot_same = 0
    echo "Error: the ac sweep at $t C did not run"
    quit 1
  end
  if real(frequency[length(frequency) - 1]) < 0.999*$sweep_stop
    echo "Error: the ac sweep at $t C stopped short of its end"
    quit 1
  end

  * midband and -3 dB edge
  let zt = db(v(outp) - v(outn))
  set bandwidth_case = "at $t degrees"
.include benches/bandwidth.inc

  * extremes
  let bw = f3db/1e6
  echo "bw_mhz_$label = $&bw"
  if bw < $bw_low
    set bw_low = "$&bw"
  end
  if bw > $bw_high
    set bw_high = "$&bw"
  end
  let next = $index + 1
  set index = "$&next"
end
let bw_ratio = $bw_high/$bw_low
echo "bw_ratio = $&bw_ratio"
echo "bw_min_mhz = $bw_low"
echo "bw_max_mhz = $bw_high"

* ----------------------------------------------------------------------
* Bandwidth slope at 50 C for every slope code
* ----------------------------------------------------------------------
* Central difference over 40 to 60 C, in %/K of the 50 C bandwidth, with
* the magnitude code held at its trimmed value.

set code = 0
while $code < 8
  alterparam slope = $code
  reset
  alter vsupply dc = $vcorner
  foreach t 40 50 60
    option temp = $t

    * sweep
    set plot_before = $curplot
    ac dec 40 1meg $sweep_stop
    strcmp plot_same $curplot $plot_before
    if $plot_same = 0
      echo "Error: the ac sweep at slope code $code and $t C did not run"
      quit 1
    end
    if real(frequency[length(frequency) - 1]) < 0.999*$sweep_stop
      echo "Error: the ac sweep at slope code $code and $t C stopped short of its end"
      quit 1
    end

    * midband and -3 dB edge
    let zt = db(v(outp) - v(outn))
    set bandwidth_case = "at slope code $code and $t degrees"
.include benches/bandwidth.inc
    set bw_$t = "$&f3db"
  end
  let slope_pct = 100*($bw_60 - $bw_40)/20/$bw_50
  echo "slope50_code$code = $&slope_pct"
  let next = $code + 1
  set code = "$&next"
end

* trim reading against target
alterparam slope = $trim_slope
reset
let current_error = 1e99
let current_error = 100*($trim_reading/78.125 - 1)
if current_error > 1e98
  echo "Error: no trim reading to compare"
  quit 1
end
echo "current_error_pct = $&current_error"
.endc
.end
