* BUNTA input-referred noise curve for the datasheet
* ----------------------------------------------------------------------
* noise.sp  input noise current density from 10 kHz to 10 GHz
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

* ----------------------------------------------------------------------
* Noise density
* ----------------------------------------------------------------------
* ngspice refers the output noise by |Zt(f)| at every point. A failed
* analysis leaves the previous plot current, and a failed let leaves its
* vector as it was, so check the plot and use sentinels.

set sweep_stop = 10g
set plot_before = $curplot
noise v(outp,outn) iph dec 20 10k $sweep_stop
strcmp plot_same $curplot $plot_before
if $plot_same = 0
  echo "Error: the noise analysis did not run"
  quit 1
end

* The analysis leaves its totals current, and the spectra one plot back.
setplot previous
let in_density = -1
let in_density = inoise_spectrum*1e12
if length(in_density) < 2
  echo "Error: the input noise spectrum is missing"
  quit 1
end
if real(frequency[length(frequency) - 1]) < 0.999*$sweep_stop
  echo "Error: the noise analysis stopped short of its end"
  quit 1
end

* readings at 1 MHz, 100 MHz and the floor
let density_1meg = -1
let density_100meg = -1
let density_low = 1e99
let index = 0
while index < length(frequency)
  if density_1meg < 0 and real(frequency[index]) > 0.999e6
    let density_1meg = in_density[index]
  end
  if density_100meg < 0 and real(frequency[index]) > 0.999e8
    let density_100meg = in_density[index]
  end
  if in_density[index] < density_low
    let density_low = in_density[index]
    let frequency_low = real(frequency[index])/1e6
  end
  let index = index + 1
end
if density_1meg le 0 or density_100meg le 0 or density_low > 1e98
  echo "Error: the noise density could not be read"
  quit 1
end

* ----------------------------------------------------------------------
* Curve
* ----------------------------------------------------------------------
* ngspice runs the deck in its own run folder, so a bare file name lands
* beside run.log, where make plots collects it.

set wr_singlescale
set wr_vecnames
wrdata plot_noise.dat in_density

echo "in_1meg_pa = $&density_1meg"
echo "in_100meg_pa = $&density_100meg"
echo "in_floor_pa = $&density_low"
echo "in_floor_mhz = $&frequency_low"
.endc
.end
