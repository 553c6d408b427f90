* BUNTA magnitude DAC alone
* ----------------------------------------------------------------------
* tail.sp  tail over replica current at each magnitude code
* ----------------------------------------------------------------------

.include spice/bunta.spice

.param mag=3 vtail=0.6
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

* ----------------------------------------------------------------------
* Tail over reading, every code, three tail1 levels
* ----------------------------------------------------------------------
* The tail is the sum of its four devices' drain currents, since
* i(vtail1) also carries the 2 to 8 uA that the cascode level shift
* returns.
* Ratios are printed at 0.6 V, near tail1 at the trim, and the worst
* error against 32 is taken over 0.45 to 0.75 V.

let ratio_worst = 0
foreach level 0.45 0.6 0.75
  alterparam vtail = $level
  set code = 0
  while $code < 8
    alterparam mag = $code
    reset
    set plot_before = $curplot
    op
    strcmp plot_same $curplot $plot_before
    if $plot_same = 0
      echo "Error: the operating point at code $code and tail1 $level V did not run"
      quit 1
    end

    * tail and reading
    let i1 = 1e99
    let i1 = @m.xtail.xmfixed.msky130_fd_pr__nfet_01v8[id] + @m.xtail.xmbit0.msky130_fd_pr__nfet_01v8[id] + @m.xtail.xmbit1.msky130_fd_pr__nfet_01v8[id] + @m.xtail.xmbit2.msky130_fd_pr__nfet_01v8[id]
    let reading = -i(vibtest)
    if i1 > 1e98
      echo "Error: the tail current at code $code could not be computed"
      quit 1
    end
    if reading <= 0
      echo "Error: no replica current at code $code and tail1 $level V"
      quit 1
    end
    let ratio = i1/reading
    let error_pct = 100*(ratio/32 - 1)
    if abs(error_pct) > ratio_worst
      let ratio_worst = abs(error_pct)
    end

    * figures at the trim level
    if $level = 0.6
      let i1_ma = 1e3*i1
      let reading_ua = 1e6*reading
      let offset_mv = 1e3*(v(xtail.rdrain) - v(tail1))
      echo "i1_ma_code$code = $&i1_ma"
      echo "replica_ua_code$code = $&reading_ua"
      echo "ratio_code$code = $&ratio"
      echo "replica_offset_mv_code$code = $&offset_mv"
    end
    let next = $code + 1
    set code = "$&next"
  end
end
echo "ratio_error_max_pct = $&ratio_worst"
.endc
.end
