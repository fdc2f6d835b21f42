ring_freq: main and auxiliary rings from a 1.8 V source

* SOURCES
* The rings run from an ideal 1.8 V here because the LDO is not built yet.
vmain vreg_main 0 1.8
vaux vreg_aux 0 1.8
vbp vbp 0 0.823
vbn vbn 0 0.776
venm en_main 0 pulse(0 1.8 1n 100p 100p 1 2)
vena en_aux 0 pulse(0 0 1n 100p 100p 1 2)

* RINGS
xmain en_main m20 m19 m18 m17 m16 m15 m14 m13 m12 m11 m10 m9 m8 m7 m6 m5 m4 m3 m2 m1 m0 vreg_main 0 ember_ring_main
xaux en_aux vbp vbn a14 a13 a12 a11 a10 a9 a8 a7 a6 a5 a4 a3 a2 a1 a0 vreg_aux 0 ember_ring_aux

.control
set noaskquit
set num_threads=1

* MAIN RING
tran 100p 1u
meas tran main_start when v(m20)=0.9 rise=3
meas tran main_stop when v(m20)=0.9 rise=13
meas tran main_i avg i(vmain) from=main_start to=main_stop
let main_mhz = 10 / (main_stop - main_start) / 1e6
let main_ua = -main_i * 1e6
print main_mhz main_ua

* AUXILIARY RING
alter @venm[pulse] = [ 0 0 1n 100p 100p 1 2 ]
alter @vena[pulse] = [ 0 1.8 1n 100p 100p 1 2 ]
tran 50p 4u
meas tran aux_start when v(a14)=0.9 rise=3
meas tran aux_stop when v(a14)=0.9 rise=13
meas tran aux_i avg i(vaux) from=aux_start to=aux_stop
let aux_mhz = 10 / (aux_stop - aux_start) / 1e6
let aux_ua = -aux_i * 1e6
print aux_mhz aux_ua
.endc
.end
