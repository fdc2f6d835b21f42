ring_baseline: optimised main ring beside the standard-Vt baseline, both from 1.8 V sources

* SOURCES
* Both rings run from ideal 1.8 V sources, not from ember_ldo. The baseline draws about 86 uA, well over
* the LDO's 50 uA load limit, so this bench is a comparison and signs off neither ring.
vmain vreg_main 0 1.8
vbase vreg_base 0 1.8
venm en_main 0 pulse(0 1.8 1n 100p 100p 1 2)
venb en_base 0 pulse(0 1.8 1n 100p 100p 1 2)

* BASELINE RING
.subckt baseline_nand EN A Y VREG VSS
XM1 Y EN VREG VREG sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345
XM2 Y A VREG VREG sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345
XM3 Y A mid VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345
XM4 mid EN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345
.ends

.subckt baseline_inverter A Y VREG VSS
XM1 Y A VREG VREG sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345
XM2 Y A VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
.ends

.subckt baseline_ring EN T14 VREG VSS
x0 EN T14 T0 VREG VSS baseline_nand
x1 T0 T1 VREG VSS baseline_inverter
x2 T1 T2 VREG VSS baseline_inverter
x3 T2 T3 VREG VSS baseline_inverter
x4 T3 T4 VREG VSS baseline_inverter
x5 T4 T5 VREG VSS baseline_inverter
x6 T5 T6 VREG VSS baseline_inverter
x7 T6 T7 VREG VSS baseline_inverter
x8 T7 T8 VREG VSS baseline_inverter
x9 T8 T9 VREG VSS baseline_inverter
x10 T9 T10 VREG VSS baseline_inverter
x11 T10 T11 VREG VSS baseline_inverter
x12 T11 T12 VREG VSS baseline_inverter
x13 T12 T13 VREG VSS baseline_inverter
x14 T13 T14 VREG VSS baseline_inverter
.ends

* RINGS
xmain en_main m20 m19 m18 m17 m16 m15 m14 m13 m12 m11 m10 m9 m8 m7 m6 m5 m4 m3 m2 m1 m0 vreg_main 0 ember_ring_main
xbase en_base b14 vreg_base 0 baseline_ring

.control
set noaskquit
set num_threads=1

* BOTH RINGS AT 20 AND 80 C
option temp=20
tran 5p 600n
meas tran main_start when v(m20)=0.9 rise=3
meas tran main_stop when v(m20)=0.9 rise=13
meas tran main_i avg i(vmain) from=main_start to=main_stop
meas tran base_start when v(b14)=0.9 rise=10
meas tran base_stop when v(b14)=0.9 rise=50
meas tran base_i avg i(vbase) from=base_start to=base_stop
let main_mhz_20 = 10 / (main_stop - main_start) / 1e6
let main_ua_20 = -main_i * 1e6
let baseline_mhz_20 = 40 / (base_stop - base_start) / 1e6
let baseline_ua_20 = -base_i * 1e6
print main_mhz_20 main_ua_20 baseline_mhz_20 baseline_ua_20

option temp=80
tran 5p 600n
meas tran main_start when v(m20)=0.9 rise=3
meas tran main_stop when v(m20)=0.9 rise=13
meas tran main_i avg i(vmain) from=main_start to=main_stop
meas tran base_start when v(b14)=0.9 rise=10
meas tran base_stop when v(b14)=0.9 rise=50
meas tran base_i avg i(vbase) from=base_start to=base_stop
let main_mhz_80 = 10 / (main_stop - main_start) / 1e6
let main_ua_80 = -main_i * 1e6
let baseline_mhz_80 = 40 / (base_stop - base_start) / 1e6
let baseline_ua_80 = -base_i * 1e6
print main_mhz_80 main_ua_80 baseline_mhz_80 baseline_ua_80
echo "both rings ran from ideal 1.8 V sources, since the baseline draws well over the LDO's 50 uA load limit"
.endc
.end
