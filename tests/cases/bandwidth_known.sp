* -3 dB measure on four responses of known bandwidth
* ----------------------------------------------------------------------
* bandwidth_known.sp  bandwidth.inc on known responses
* ----------------------------------------------------------------------
* Ideal elements, no models. Each response is driven on its own node,
* and the figures are checked against the known answers in
* tests/measure.test.

* ----------------------------------------------------------------------
* Known answers
* ----------------------------------------------------------------------
* The edge lies 3.00 dB below the reading at 1 MHz, r1 = |H(1 MHz)|^2.
*
* Single pole at fc = 1/(2 pi 1k 1.5915494p) = 100 MHz:
*   1 + (f/fc)^2 = 10^0.3 r1^-1, r1^-1 = 1 + (1e6/fc)^2
*   f = fc sqrt(10^0.3 (1 + 1e-4) - 1) = 99.773 MHz
* (half power, 3.0103 dB, would give 100.01 MHz).
*
* Two buffered poles at 200 MHz each (1k, 0.79577472p):
*   (1 + x^2) = 10^0.15 (1 + 0.005^2), x = f/200 MHz
*   f = 200 MHz sqrt(10^0.15 1.000025 - 1) = 128.46 MHz
*
* Notch, then a buffered pole at 1 GHz. A 1k series resistor feeds a
* branch of 1k, 10u and 2.8144p to ground, which dips to -6.02 dB at
* 30 MHz and recovers. The response falls through -3 dB at 20.767 MHz,
* rises through it again at 43.37 MHz and falls for good at 997.8 MHz
* (roots of |Z/(1k + Z)| = 10^-0.15 with the 1 GHz pole and r1 included,
* by bisection).
*
* Series 795.77 ohm and 2.533029u into 1p, f0 = 100 MHz at Q = 2. It
* peaks 6.30 dB above the 1 MHz reading and falls through 3 dB below it
* at 148.39 MHz. An edge taken 3 dB below the peak would read 116.5 MHz.

.param r    = 1k
.param cone = 1.5915494p
.param ctwo = 0.79577472p

* single pole
vone one_in 0 dc 0 ac 1
rone one_in one {r}
cone one 0 {cone}

* two buffered poles
vtwo two_in 0 dc 0 ac 1
rtwo_a two_in two_a {r}
ctwo_a two_a 0 {ctwo}
etwo two_b 0 two_a 0 1
rtwo_b two_b two {r}
ctwo_b two 0 {ctwo}

* notch, then a pole
vdip dip_in 0 dc 0 ac 1
rdip dip_in dip_n 1k
rnotch dip_n dip_r 1k
lnotch dip_r dip_l 10u
cnotch dip_l 0 2.8144p
edip dip_b 0 dip_n 0 1
rpole dip_b dip 1k
cpole dip 0 0.15915494p

* peaked second order
vpeak peak_in 0 dc 0 ac 1
rpeak peak_in peak_r 795.7747
lpeak peak_r peak 2.533029u
cpeak peak 0 1p

.control
ac dec 40 100k 10g

let zt = db(v(one))
.include ../../benches/bandwidth.inc
let one_mhz = f3db/1e6
echo "one_pole_mhz = $&one_mhz"

let zt = db(v(two))
.include ../../benches/bandwidth.inc
let two_mhz = f3db/1e6
echo "two_pole_mhz = $&two_mhz"

let zt = db(v(dip))
.include ../../benches/bandwidth.inc
let dip_mhz = f3db/1e6
echo "dip_mhz = $&dip_mhz"

let zt = db(v(peak))
.include ../../benches/bandwidth.inc
let peak_mhz = f3db/1e6
let peak_mid = zt_mid
echo "peaked_mhz = $&peak_mhz"
echo "peaked_mid_db = $&peak_mid"
.endc
.end
