ldo_dc: VREG at one input voltage and load

.param iload=0

* SOURCES
vin vin 0 {vdd}
iload vreg 0 {iload}

* LDO
xldo vin vreg 0 ember_ldo

.control
set noaskquit
set num_threads=1

* OPERATING POINT
* Newton's method from a guess can land on states that only the kit's poly resistor model allows, with a
* node at kilovolts. So every operating point comes from a transient of 1 ms with the sources held.
* From all nodes at 0 V it ends up to 50 uV from the DC solution. From the solution at a VIN 10 mV away
* it ends on it, so the figure is the second point of a short sweep.
optran 0 0 0 1u 1m 0

let top = @vin[dc]
let bottom = top - 0.01
dc vin $&bottom $&top 0.01

let vout_v = v(vreg)[1]
print vout_v
.endc
.end
