ldo_start: VREG after VIN ramps from 0 V in 1 us and in 1 ms

* SOURCES
vfast vin_fast 0 pwl(0 0 1u {vdd})
vslow vin_slow 0 pwl(0 0 1m {vdd})

* LDOS
xfast vin_fast vreg_fast 0 ember_ldo
xslow vin_slow vreg_slow 0 ember_ldo

.control
set noaskquit
set num_threads=1

* With uic every node starts at 0 V, so only the start-up devices can bring the reference up.
* Both LDOs run in each transient, and each transient measures one.

* FAST RAMP
* The peak comes a few microseconds after the ramp, and a maximum step of 100 ns reads it 16 % high.
tran 10n 300u 0 20n uic
let last = length(time) - 1
let vreg_fast_v = v(vreg_fast)[last]
let vref_fast_v = v(xfast.vref)[last]
let overshoot_fast_mv = (vecmax(v(vreg_fast)) - vreg_fast_v) * 1e3
print vreg_fast_v vref_fast_v overshoot_fast_mv

* SLOW RAMP
tran 10n 1.5m 0 100n uic
let last = length(time) - 1
let vreg_slow_v = v(vreg_slow)[last]
let vref_slow_v = v(xslow.vref)[last]
let overshoot_slow_mv = (vecmax(v(vreg_slow)) - vreg_slow_v) * 1e3
print vreg_slow_v vref_slow_v overshoot_slow_mv
.endc
.end
