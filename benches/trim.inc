* ----------------------------------------------------------------------
* trim.inc  production trim at 27 C and 1.80 V inside a bench
* ----------------------------------------------------------------------
* Needs fixture.inc and slope_table.inc ahead of it. Leaves the circuit at
* the corner's own temperature and supply with the trimmed codes applied.
* A failed op leaves the previous plot current, so each op is checked to
* have made a plot of its own before its reading is used.
* The trim reads only i(vibtest), so it runs on extracted cells as well.
* The fixture ties ibtest to vss as in operation, and every reset brings
* that tie back, so the tester's 0.9 V is applied again after each one
* and is gone once the trim has restored the corner.

.control

* corner as given
set plot_before = $curplot
op
strcmp plot_same $curplot $plot_before
if $plot_same = 0
  echo "Error: an operating point of the trim did not run"
  quit 1
end
let trim_t = v(tprobe)
let trim_v = v(vdd)
set tcorner = "$&trim_t"
set vcorner = "$&trim_v"

* reading at the reset codes
* R0 is the reading at magnitude code 3 and slope code 4, so the sweep
* below takes it on its way.
alterparam slope = 4

* magnitude code, nearest to 2.5 mA/32, at slope code 4
* The two lowest and two highest readings are kept for the range check
* below, in whatever order the codes give them.
set trim_mag = 0
set trim_err = 1e9
set trim_low = 1e9
set trim_low2 = 1e9
set trim_high = -1e9
set trim_high2 = -1e9
set code = 0
while $code < 8
  alterparam mag = $code
  reset
  option temp = 27
  alter vsupply dc = 1.8
  alter vibtest dc = 0.9
  set plot_before = $curplot
  op
  strcmp plot_same $curplot $plot_before
  if $plot_same = 0
    echo "Error: an operating point of the trim did not run"
    quit 1
  end
  let trim_r = -i(vibtest)*1e6
  if $code = 3
    set r0 = "$&trim_r"
  end
  let trim_e = abs(trim_r - 78.125)
  if trim_e < $trim_err
    set trim_mag = $code
    set trim_err = "$&trim_e"
    set trim_reading = "$&trim_r"
  end
  if trim_r < $trim_low
    set trim_low2 = $trim_low
    set trim_low = "$&trim_r"
  else
    if trim_r < $trim_low2
      set trim_low2 = "$&trim_r"
    end
  end
  if trim_r > $trim_high
    set trim_high2 = $trim_high
    set trim_high = "$&trim_r"
  else
    if trim_r > $trim_high2
      set trim_high2 = "$&trim_r"
    end
  end
  let trim_n = $code + 1
  set code = "$&trim_n"
end

* range check
* A target inside the readings is always within half a step of the
* nearest one. Beyond either end, the end step is the one that counts.
let trim_beyond = 0
if 78.125 > $trim_high
  let trim_beyond = 78.125 - $trim_high - ($trim_high - $trim_high2)/2
end
if 78.125 < $trim_low
  let trim_beyond = $trim_low - 78.125 - ($trim_low2 - $trim_low)/2
end
if trim_beyond > 0
  echo "Error: no magnitude code brings ibtest within half a step of 78.125 uA, the readings run from $trim_low to $trim_high uA (R0 = $r0 uA)"
  quit 1
end

* slope code, table row nearest R0
* ngspice refuses to index a vector of length one, so a one-row table is
* read whole.
let trim_d = abs(slope_table_r0_ua - $r0)
if length(trim_d) > 1
  let trim_best = 0
  let trim_i = 0
  while trim_i < length(trim_d)
    if trim_d[trim_i] < trim_d[trim_best]
      let trim_best = trim_i
    end
    let trim_i = trim_i + 1
  end
  let trim_s = slope_table_code[trim_best]
else
  let trim_s = slope_table_code
end
set trim_slope = "$&trim_s"

* reading after the whole trim
* At slope code 4 it is the reading of the sweep at the picked code.
alterparam mag = $trim_mag
alterparam slope = $trim_slope
let trim_other = abs($trim_slope - 4)
if trim_other > 0.5
  reset
  option temp = 27
  alter vsupply dc = 1.8
  alter vibtest dc = 0.9
  set plot_before = $curplot
  op
  strcmp plot_same $curplot $plot_before
  if $plot_same = 0
    echo "Error: an operating point of the trim did not run"
    quit 1
  end
  let trim_r = -i(vibtest)*1e6
  set trim_reading = "$&trim_r"
end

* back to the corner
reset
option temp = $tcorner
alter vsupply dc = $vcorner

echo "mag_code = $trim_mag"
echo "slope_code = $trim_slope"
echo "trim_temp_c = 27"
echo "run_vdd = $vcorner"
echo "run_temp_c = $tcorner"
echo "r0_ua = $r0"
echo "trim_reading_ua = $trim_reading"
.endc
