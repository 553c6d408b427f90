* ----------------------------------------------------------------------
* bandwidth.inc  -3 dB bandwidth of the last ac sweep
* ----------------------------------------------------------------------
* Included inside a control block, right after an ac sweep that starts
* at or below 1 MHz, with the transfer in dB as the vector zt of that
* sweep. It leaves zt_mid, the midband reading at 1 MHz, zt_edge, 3 dB
* below it, and f3db, the first frequency where zt falls through
* zt_edge. A deck may set bandwidth_case, such as "at 40 degrees", to
* name the sweep in the error messages.

if $?bandwidth_case = 0
  set bandwidth_case = "of the last ac sweep"
end

* A failed meas leaves its vector as it was, so each starts as a sentinel.

* midband
let zt_mid = -1e99
meas ac zt_mid find zt at=1meg
if zt_mid < -1e98
  echo "Error: the measure zt_mid failed, no 1 MHz reading $bandwidth_case"
  quit 1
end

* -3 dB edge
let zt_edge = zt_mid - 3
let f3db = -1
meas ac f3db when zt=zt_edge fall=1
if f3db le 0
  echo "Error: the measure f3db failed, no -3 dB point $bandwidth_case"
  quit 1
end

unset bandwidth_case
