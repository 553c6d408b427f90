* -3 dB measure on a sweep that starts above 1 MHz
* ----------------------------------------------------------------------
* bandwidth_late.sp  bandwidth.inc with no midband reading
* ----------------------------------------------------------------------
* A single pole at 100 MHz, swept from 2 MHz, has no reading at 1 MHz to
* measure from, so the measure must stop the run.

vin in 0 dc 0 ac 1
rin in out 1k
cout out 0 1.5915494p

.control
ac dec 40 2meg 10g
let zt = db(v(out))
.include ../../benches/bandwidth.inc
let late_mhz = f3db/1e6
echo "late_mhz = $&late_mhz"
.endc
.end
