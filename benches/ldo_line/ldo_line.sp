ldo_line: VREG against VIN with no load and with 50 uA

* SOURCES
vin vin 0 {vdd}
iload vreg_loaded 0 50u

* LDOS
xidle vin vreg_idle 0 ember_ldo
xloaded vin vreg_loaded 0 ember_ldo

.control
set noaskquit
set num_threads=1

* OPERATING POINT
* Newton's method from a guess can land on states that only the kit's poly resistor model allows, with a
* node at kilovolts. So every operating point comes from a transient of 1 ms with the sources held.
* From all nodes at 0 V it ends up to 50 uV from the DC solution, and from the previous point's solution it
* ends on it. So the sweep starts a step early and drops that point.
optran 0 0 0 1u 1m 0

* SWEEP
dc vin 2.95 3.6 0.05
let idle = v(vreg_idle)[1,13]
let loaded = v(vreg_loaded)[1,13]
let line_mv_0 = (idle[12] - idle[0]) * 1e3
let line_mv_50 = (loaded[12] - loaded[0]) * 1e3

* The larger of the two slopes, against VREG at 3.0 V
let slope_0 = line_mv_0 / 0.6 / idle[0] * 1e3
let slope_50 = line_mv_50 / 0.6 / loaded[0] * 1e3
let line_ppm_v = slope_0
if abs(slope_50) gt abs(slope_0)
  let line_ppm_v = slope_50
end
print line_mv_0 line_mv_50 line_ppm_v
.endc
.end
