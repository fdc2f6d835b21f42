ldo_temp: VREG against temperature with no load

* SOURCES
vin vin 0 {vdd}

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

* TEMPERATURES
* A dc temp sweep has no second point at one temperature, so each temperature gets a short sweep of VIN.
setplot const
let vreg_t = vector(34)
let k = 0
while k lt 34
  let celsius = -40 + 5 * k
  option temp=$&celsius
  dc vin $&bottom $&top 0.01
  let const.vreg_t[k] = v(vreg)[1]
  destroy
  let k = k + 1
end
setplot const

* CALIBRATION RANGE
let warm = vreg_t[12,24]
let x = 5 * vector(13) - 30
let slope_ppm_k = (warm[12] - warm[0]) / 60 / mean(warm) * 1e6
let chord = warm[0] + (warm[12] - warm[0]) * (x + 30) / 60
let bow_uv = vecmax(abs(warm - chord)) * 1e6

* The fit passes through 50 C, so on this symmetric grid its odd and even terms separate.
let y = warm / warm[6] - 1
let curvature_ppm_k2 = mean(x * x * y) / mean(x * x * x * x) * 1e6
print slope_ppm_k curvature_ppm_k2 bow_uv

* FULL RANGE
let vout_min_v = vecmin(vreg_t)
let vout_max_v = vecmax(vreg_t)
print vout_min_v vout_max_v
.endc
.end
