* operating point through ngspice's transient fall-back
* ----------------------------------------------------------------------
* op_fallback.sp  a divider whose operating point falls back
* ----------------------------------------------------------------------
* optran with its first three flags off skips the direct, gmin and source
* steps, so the operating point goes straight to the transient fall-back
* that a failed one takes. It reads 0.4999998 V, not 0.5 V, and the op
* still makes a plot of its own.

vsupply a 0 1
rtop a mid 1k
rbottom mid 0 1k
cmid mid 0 1p

.control
optran 0 0 0 100n 10u 0

set plot_before = $curplot
op
strcmp plot_same $curplot $plot_before
if $plot_same = 0
  echo "Error: the operating point did not run"
  quit 1
end
let v_mid = v(mid)
echo "mid_v = $&v_mid"
.endc
.end
