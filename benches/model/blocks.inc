* ----------------------------------------------------------------------
* blocks.inc  block transfers, noise and clipping for the model
* ----------------------------------------------------------------------
* Follows fixture.inc, prbs7.inc, slope_table.inc and trim.inc in a deck
* that the model builder writes. Every analysis runs on the trimmed
* circuit at the corner, and each writes its own table into the current
* folder.

xbunta inp inn outp outn mag0 mag1 mag2 slope0 slope1 slope2 pd ibtest vdd 0 bunta

* photocurrent out of the signal input
iph inp sub dc 0 ac 1

* PRBS7 photocurrent, off until the records
gph inp sub prbs 0 0

.control

* ----------------------------------------------------------------------
* Operating point
* ----------------------------------------------------------------------
* A failed analysis leaves the previous plot current, so each one is
* checked to have made a plot of its own. An operating point that falls
* back to a transient one makes a plot as well, and the model builder
* refuses it from the log.

set plot_before = $curplot
op
strcmp plot_same $curplot $plot_before
if $plot_same = 0
  echo "Error: the operating point did not run"
  quit 1
end
let v_ocm = 1e99
let v_ocm = (v(outp) + v(outn))/2
if v_ocm > 1e98
  echo "Error: the output level could not be read"
  quit 1
end
echo "ocm_v = $&v_ocm"

* ----------------------------------------------------------------------
* Transfers from inp to d1, g2 and the output
* ----------------------------------------------------------------------

set sweep_stop = 10g
set plot_before = $curplot
ac dec 40 10k $sweep_stop
strcmp plot_same $curplot $plot_before
if $plot_same = 0
  echo "Error: the ac sweep did not run"
  quit 1
end
if real(frequency[length(frequency) - 1]) < 0.999*$sweep_stop
  echo "Error: the ac sweep stopped short of its end"
  quit 1
end
let h_d1  = v(xbunta.d1p) - v(xbunta.d1n)
let h_g2  = v(xbunta.g2p) - v(xbunta.g2n)
let h_out = v(outp) - v(outn)
wrdata model_ac.txt h_d1 h_g2 h_out

* whole circuit, as the ac bench measures it
let zt = db(h_out)
.include ../bandwidth.inc
let bw = f3db/1e6
echo "circuit_zt_dbohm = $&zt_mid"
echo "circuit_bw_mhz = $&bw"

* ----------------------------------------------------------------------
* Noise at the output and at g2
* ----------------------------------------------------------------------
* Stage 2 is driven from g2 alone, so its own noise is what the output
* carries beyond the g2 noise passed through its gain.

set plot_before = $curplot
noise v(outp,outn) iph dec 20 10k 10g
strcmp plot_same $curplot $plot_before
if $plot_same = 0
  echo "Error: the output noise analysis did not run"
  quit 1
end
setplot previous
wrdata model_noise_out.txt onoise_spectrum

set plot_before = $curplot
noise v(xbunta.g2p,xbunta.g2n) iph dec 20 10k 10g
strcmp plot_same $curplot $plot_before
if $plot_same = 0
  echo "Error: the g2 noise analysis did not run"
  quit 1
end
setplot previous
wrdata model_noise_g2.txt onoise_spectrum

* ----------------------------------------------------------------------
* Clipping
* ----------------------------------------------------------------------
* Far beyond the linear range either way, so that stage 2 has steered
* its whole tail to one side at both ends of the sweep.

set plot_before = $curplot
dc iph -400u 400u 10u
strcmp plot_same $curplot $plot_before
if $plot_same = 0
  echo "Error: the clipping sweep did not run"
  quit 1
end
let v_diff = v(outp) - v(outn)
wrdata model_clip.txt v_diff

* ----------------------------------------------------------------------
* PRBS7 records
* ----------------------------------------------------------------------
* The prbs bench's 2 uA and 8 uA records, against which the model's eye
* is compared. Only the outputs are saved from here on.

save v(outp) v(outn)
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
  let v_diff = v(outp) - v(outn)
  wrdata model_prbs_{$peak}ua.txt v_diff
end
.endc
