* Known capacitors on two matched pairs
* ----------------------------------------------------------------------
* capacitance_known.sp  capacitance measure on known ports
* ----------------------------------------------------------------------
* Pair a has 100 fF on ap and 130 fF on an, with 10 kohm across ap whose
* current is real and must not count. Pair b has 150 fF on bp and
* 100 fF on bn. The figures are checked in tests/capacitance.test.

vap ap 0 dc 0.5 ac 0
van an 0 dc 0.5 ac 0
vbp bp 0 dc 0.5 ac 0
vbn bn 0 dc 0.5 ac 0

* pair a
cap ap 0 100f
can an 0 130f
rap ap 0 10k

* pair b
cbp bp 0 150f
cbn bn 0 100f

.control
set cap_pairs = ( a b )
set cap_frequency = 1meg
.endc

.include ../../benches/capacitance.inc

.end
