* -3 dB measure on a sweep that never falls 3 dB
* ----------------------------------------------------------------------
* bandwidth_flat.sp  bandwidth.inc with no -3 dB point in the sweep
* ----------------------------------------------------------------------
* A single pole at 100 GHz, swept to 1 GHz, is down only 0.0004 dB at the
* end of the sweep, so the measure must stop the run.

vin in 0 dc 0 ac 1
rin in out 1k
cout out 0 1.5915494f

.control
ac dec 40 100k 1g
let zt = db(v(out))
.include ../../benches/bandwidth.inc
let flat_mhz = f3db/1e6
echo "flat_mhz = $&flat_mhz"
.endc
.end
