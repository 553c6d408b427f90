* BUNTA bandwidth against temperature for the datasheet
* ----------------------------------------------------------------------
* bw_temp.sp  bandwidth from -40 to 125 C at every slope code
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
* the last point's figure again, and a failed meas or let leaves its
* vector as it was. So every sweep is checked to be new and whole, and
* every measure starts as a sentinel.
set sweep_stop = 3g
set temps = ( -40 -25 -10 5 20 35 50 65 80 95 110 125 )

* table of results
* compose reads a list of values as one expression, so -40 -25 would be
* a difference. The temperatures are built as a ramp instead.
setplot new
set results = $curplot
let temp_c = 15*vector(12) - 40
setscale temp_c

* ----------------------------------------------------------------------
* Bandwidth at every slope code, trimmed magnitude code
* ----------------------------------------------------------------------

set code = 0
while $code < 8
  alterparam mag = $trim_mag
  alterparam slope = $code
  reset
  alter vsupply dc = $vcorner
  set bw_list = ( )
  set bw_low = 1e12
  set bw_high = 0
  foreach t $temps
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

    * extremes
    let bw = f3db/1e6
    set bw_list = ( $bw_list "$&bw" )
    if bw < $bw_low
      set bw_low = "$&bw"
    end
    if bw > $bw_high
      set bw_high = "$&bw"
    end
    if $t = 20
      set bw_room = "$&bw"
    end
    destroy $curplot
  end

  * one column of the table
  setplot $results
  compose bw_code$code values $bw_list
  let bw_ratio = $bw_high/$bw_low
  echo "bw_20c_mhz_code$code = $bw_room"
  echo "bw_ratio_code$code = $&bw_ratio"
  let next = $code + 1
  set code = "$&next"
end

* ----------------------------------------------------------------------
* Curves
* ----------------------------------------------------------------------
* ngspice runs the deck in its own run folder, so a bare file name lands
* beside run.log, where make plots collects it.

setplot $results
set wr_singlescale
set wr_vecnames
wrdata plot_bw_temp.dat bw_code0 bw_code1 bw_code2 bw_code3 bw_code4 bw_code5 bw_code6 bw_code7
.endc
.end
