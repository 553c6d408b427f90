* BUNTA input-referred noise current after trim
* ----------------------------------------------------------------------
* noise.sp  output noise referred to the input by Zt(f)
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

* ngspice refers the output noise by |Zt(f)| at every point. The band
* starts at 10 kHz, below which the limiting amplifier's offset loop cuts.
* A failed analysis leaves the previous plot current, and a failed let
* leaves its vector as it was, so check the plot and use sentinels.
set plot_before = $curplot
noise v(outp,outn) iph dec 20 10k 100meg
strcmp plot_same $curplot $plot_before
if $plot_same = 0
  echo "Error: the noise analysis did not run"
  quit 1
end

* totals
let in_rms = -1
let out_rms = -1
let in_rms = inoise_total*1e9
let out_rms = onoise_total*1e3
if in_rms le 0 or out_rms le 0
  echo "Error: the noise totals are missing"
  quit 1
end

echo "in_rms_na = $&in_rms"
echo "out_rms_mv = $&out_rms"
.endc
.end
