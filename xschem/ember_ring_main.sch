v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ember_nand_en.sym} 0 0 0 0 {name=x0}
C {ember_stage_main.sym} 200 0 0 0 {name=x[20:1]}
C {devices/lab_pin.sym} -40 -10 0 0 {name=l1 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} -40 10 0 0 {name=l2 sig_type=std_logic lab=T[20]}
C {devices/lab_pin.sym} 40 0 0 1 {name=l3 sig_type=std_logic lab=T[0]}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l4 sig_type=std_logic lab=VREG}
C {devices/lab_pin.sym} 0 30 0 1 {name=l5 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 160 0 0 0 {name=l6 sig_type=std_logic lab=T[19:0]}
C {devices/lab_pin.sym} 240 0 0 1 {name=l7 sig_type=std_logic lab=T[20:1]}
C {devices/lab_pin.sym} 200 -30 0 1 {name=l8 sig_type=std_logic lab=VREG}
C {devices/lab_pin.sym} 200 30 0 1 {name=l9 sig_type=std_logic lab=VSS}
C {devices/ipin.sym} -200 -120 0 0 {name=p1 lab=EN}
C {devices/opin.sym} 360 -120 0 0 {name=p2 lab=T[20:0]}
C {devices/iopin.sym} 360 -160 0 0 {name=p3 lab=VREG}
C {devices/iopin.sym} 360 -80 0 0 {name=p4 lab=VSS}
