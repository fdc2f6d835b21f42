ldo_step: VREG after a load step from 0 to 50 uA

* SOURCES
vin vin 0 {vdd}
iload vreg 0 pwl(0 0 100u 0 100.01u 50u)

* LDO
xldo vin vreg 0 ember_ldo

.control
set noaskquit
set num_threads=1

* OPERATING POINT
* Newton's method from a guess can land on states that only the kit's poly resistor model allows, with a
* node at kilovolts. So the operating point comes from a transient of 1 ms from all nodes at 0 V, with
* the sources held.
optran 0 0 0 1u 1m 0

* STEP
tran 10n 1.1m 0 100n

* DROOP
* Every value that a measure prints is a figure, so the intermediate ones go to /dev/null.
meas tran before find v(vreg) at=100u > /dev/null
meas tran lowest min v(vreg) from=100u to=1.1m > /dev/null
let droop_mv = (before - lowest) * 1e3

* SETTLING
let final = v(vreg)[length(v(vreg)) - 1]
let outside = abs(v(vreg) - final) gt 1m
let settle_us = (vecmax(time * outside) - 100u) * 1e6
print droop_mv settle_us
.endc
.end
