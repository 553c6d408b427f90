* ----------------------------------------------------------------------
* fixture.inc  photodiodes, loads, codes and tester around bunta
* ----------------------------------------------------------------------

.param mag=3 slope=4
.param mag0   = {mag - 2*floor(mag/2)}
.param mag1   = {floor(mag/2) - 2*floor(mag/4)}
.param mag2   = {floor(mag/4)}
.param slope0 = {slope - 2*floor(slope/2)}
.param slope1 = {floor(slope/2) - 2*floor(slope/4)}
.param slope2 = {floor(slope/4)}

* supply and substrate
vsupply vdd 0 {vdd}
vsub    sub 0 dc 0 ac 0

* photodiode bench models, signal and dummy
cpd_p inp sub 1p
cpd_n inn sub 1p

* fuse register outputs, through 1 kohm
bmag0   dmag0   0 v = v(vdd)*{mag0}
bmag1   dmag1   0 v = v(vdd)*{mag1}
bmag2   dmag2   0 v = v(vdd)*{mag2}
bslope0 dslope0 0 v = v(vdd)*{slope0}
bslope1 dslope1 0 v = v(vdd)*{slope1}
bslope2 dslope2 0 v = v(vdd)*{slope2}
rmag0   dmag0   mag0   1k
rmag1   dmag1   mag1   1k
rmag2   dmag2   mag2   1k
rslope0 dslope0 slope0 1k
rslope1 dslope1 slope1 1k
rslope2 dslope2 slope2 1k

* power-down, low unless a bench drives pdctl
* The register drives pd from the supply like the codes. pdctl is the
* bit as 0 or 1, which the power-down bench turns into a waveform.
vpdctl  pdctl   0   dc 0
bpd     dpd     0   v = v(vdd)*v(pdctl)
rpd     dpd     pd  1k

* replica pin
* Tied to vss in operation, which turns the replica off. The trim alone
* raises this source to the tester's 0.9 V.
vibtest ibtest 0 0

* limiting-amplifier inputs, 100 fF of MIM a side
xloadp outp 0 sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
xloadn outn 0 sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07

* die temperature, read by the trim
btemp tprobe 0 v = temper
