* BUNTA common-mode feedback amplifier alone
* ----------------------------------------------------------------------
* cmfb.sp  tail drive against output common mode
* ----------------------------------------------------------------------

.include spice/bunta.spice

.param vcm=0.45
vsupply vdd 0 {vdd}

* output common mode forced, VOCM and nbias from stand-ins
voutp outp 0 {vcm}
voutn outn 0 {vcm}
vvocm vocm 0 0.45
inb   vdd nbias 20u
xmnb  nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.2 as=1.2 pd=10 ps=10

* block under test, loaded by the stage-2 tail M7 of bunta_core
vpd  pd  0 0
vpdb pdb 0 {vdd}
xcmfb outp outn vocm ptail nbias pd pdb vdd 0 bunta_cmfb
xm7   s2 ptail vdd vdd sky130_fd_pr__pfet_01v8_lvt w=240 l=0.5 nf=24 ad=34.8 as=34.8 pd=288 ps=288
vs2   s2 0 {vdd - 0.3}

.control

* ----------------------------------------------------------------------
* Stage-2 tail current against output common mode
* ----------------------------------------------------------------------
* A rising output must cut the tail current, so the loop is negative.

foreach level 0.43 0.45 0.47
  alter voutp dc = $level
  alter voutn dc = $level
  set plot_before = $curplot
  op
  strcmp plot_same $curplot $plot_before
  if $plot_same = 0
    echo "Error: the operating point at $level V did not run"
    quit 1
  end
  let tail_ma = i(vs2)*1e3
  let ctl = v(xcmfb.vctl)
  echo "cm $level V: tail $&tail_ma mA, vctl $&ctl V"
end

* gain from output common mode to tail current
alter voutp dc = 0.445
alter voutn dc = 0.445
op
let tail_low = i(vs2)
set low = "$&tail_low"
alter voutp dc = 0.455
alter voutn dc = 0.455
op
let gm_cm = (i(vs2) - $low)/0.01*1e3
echo "gm_cm_ms = $&gm_cm"
if gm_cm >= 0
  echo "Error: the tail current does not fall as the output common mode rises"
  quit 1
end
.endc
.end
