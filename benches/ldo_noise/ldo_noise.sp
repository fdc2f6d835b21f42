ldo_noise: output noise of VREG with no load

* SOURCES
* The noise analysis needs an input with an AC value. Only the output noise is used.
vin vin 0 {vdd} ac 1

* LDO
xldo vin vreg 0 ember_ldo

.control
set noaskquit
set num_threads=1

* OPERATING POINT
* Newton's method from a guess can land on states that only the kit's poly resistor model allows, with a
* node at kilovolts. So the operating point comes from a transient from all nodes at 0 V, with the
* sources held. The noise follows the pnp core's operating point closely, and at the default tolerances
* the mean over T_cal came out about nine times too high, so the transient runs 1 s at reltol 1e-8.
option reltol=1e-8 vntol=1e-12 abstol=1e-18
optran 0 0 0 1m 1 0

* SPECTRUM
noise v(vreg) vin dec 50 0.1 100meg
setplot noise1
let psd = onoise_spectrum * onoise_spectrum

* A device with negative noise, such as the kit's fully-on nfet_g5v0d10v5, lowers or voids the density.
if vecmin(psd) le 0
  echo Error: the output noise density of VREG is not positive everywhere
end

* CALIBRATION WINDOW
* The mean of VREG over a window T sees the density through sinc(pi f T)^2. Past f T = 2 the grid no longer
* resolves the side lobes, so there they take their mean, 1/(2 (pi f T)^2).
let x = frequency * 5.51m
let near = x le 2
let weight = near * sin(pi * x) * sin(pi * x) / (pi * x * pi * x) + (1 - near) / (2 * pi * x * pi * x)
let summed = integ(psd * weight)
let noise_cal_uv = sqrt(summed[length(summed) - 1]) * 1e6

* CONVERSION WINDOW
let x = frequency * 1u
let near = x le 2
let weight = near * sin(pi * x) * sin(pi * x) / (pi * x * pi * x) + (1 - near) / (2 * pi * x * pi * x)
let summed = integ(psd * weight)
let noise_window_uv = sqrt(summed[length(summed) - 1]) * 1e6

* WHOLE BAND
let summed = integ(psd)
let noise_total_uv = sqrt(summed[length(summed) - 1]) * 1e6
print noise_cal_uv noise_window_uv noise_total_uv
.endc
.end
