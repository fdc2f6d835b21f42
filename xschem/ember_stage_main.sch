v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -120 0 0 {name=M1 model=tcleval($::ember(main,starver_p,model)) W=tcleval($::ember(main,starver_p,w)) L=tcleval($::ember(main,starver_p,l)) nf=tcleval($::ember(main,starver_p,nf)) mult=1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -40 0 0 {name=M2 model=tcleval($::ember(main,inverter_p,model)) W=tcleval($::ember(main,inverter_p,w)) L=tcleval($::ember(main,inverter_p,l)) nf=tcleval($::ember(main,inverter_p,nf)) mult=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 40 0 0 {name=M3 model=tcleval($::ember(main,inverter_n,model)) W=tcleval($::ember(main,inverter_n,w)) L=tcleval($::ember(main,inverter_n,l)) nf=tcleval($::ember(main,inverter_n,nf)) mult=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 120 0 0 {name=M4 model=tcleval($::ember(main,starver_n,model)) W=tcleval($::ember(main,starver_n,w)) L=tcleval($::ember(main,starver_n,l)) nf=tcleval($::ember(main,starver_n,nf)) mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l1 sig_type=std_logic lab=VREG}
C {devices/lab_pin.sym} 20 -120 0 1 {name=l2 sig_type=std_logic lab=VREG}
C {devices/lab_pin.sym} -20 -120 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 -90 0 1 {name=l4 sig_type=std_logic lab=up}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l5 sig_type=std_logic lab=up}
C {devices/lab_pin.sym} 20 -40 0 1 {name=l6 sig_type=std_logic lab=VREG}
C {devices/lab_pin.sym} -20 -40 0 0 {name=l7 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 20 -10 0 1 {name=l8 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 20 10 0 1 {name=l9 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} -20 40 0 0 {name=l10 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 20 40 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 70 0 1 {name=l12 sig_type=std_logic lab=down}
C {devices/lab_pin.sym} 20 90 0 1 {name=l13 sig_type=std_logic lab=down}
C {devices/lab_pin.sym} -20 120 0 0 {name=l14 sig_type=std_logic lab=VREG}
C {devices/lab_pin.sym} 20 120 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 150 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {devices/ipin.sym} -200 -200 0 0 {name=p1 lab=A}
C {devices/opin.sym} 200 -200 0 0 {name=p2 lab=Y}
C {devices/iopin.sym} 200 -240 0 0 {name=p3 lab=VREG}
C {devices/iopin.sym} 200 -160 0 0 {name=p4 lab=VSS}
