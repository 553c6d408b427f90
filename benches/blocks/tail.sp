* BUNTA magnitude DAC alone
* ----------------------------------------------------------------------
* tail.sp  tail and replica current at each magnitude code
* ----------------------------------------------------------------------

.include spice/bunta.spice

.param mag=3 vtail=0.35
.param mag0 = {mag - 2*floor(mag/2)}
.param mag1 = {floor(mag/2) - 2*floor(mag/4)}
.param mag2 = {floor(mag/4)}

vsupply vdd 0 {vdd}
vm0 m0 0 {vdd*mag0}
vm1 m1 0 {vdd*mag1}
vm2 m2 0 {vdd*mag2}

* reference current of the bias generator
iref vdd nsum 20u

* block under test, source of the input pair and tester as load
xtail m0 m1 m2 nsum tail1 ibtest vdd 0 bunta_tail
vtail1  tail1  0 {vtail}
vibtest ibtest 0 0.9

.control
foreach code 0 3 7
  alterparam mag = $code
  reset
  op
  let i1 = -i(vtail1)*1e3
  let ir = -i(vibtest)*1e6
  let ratio = i1*1e3/ir
  echo "i1_ma_code$code = $&i1"
  echo "replica_ua_code$code = $&ir"
  echo "ratio_code$code = $&ratio"
end
alterparam mag = 7
reset
dc vtail1 0 0.6 0.05
let i1 = -i(vtail1)*1e3
print i1
.endc
.end
