v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {The ring feedback A drives the device next to Y because it switches every cycle, EN only at start.} -240 -260 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -60 -80 0 0 {name=M1 model=tcleval($::ember(enable,nand_p,model)) W=tcleval($::ember(enable,nand_p,w)) L=tcleval($::ember(enable,nand_p,l)) nf=tcleval($::ember(enable,nand_p,nf)) mult=1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 60 -80 0 0 {name=M2 model=tcleval($::ember(enable,nand_p,model)) W=tcleval($::ember(enable,nand_p,w)) L=tcleval($::ember(enable,nand_p,l)) nf=tcleval($::ember(enable,nand_p,nf)) mult=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 40 0 0 {name=M3 model=tcleval($::ember(enable,nand_n,model)) W=tcleval($::ember(enable,nand_n,w)) L=tcleval($::ember(enable,nand_n,l)) nf=tcleval($::ember(enable,nand_n,nf)) mult=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 120 0 0 {name=M4 model=tcleval($::ember(enable,nand_n,model)) W=tcleval($::ember(enable,nand_n,w)) L=tcleval($::ember(enable,nand_n,l)) nf=tcleval($::ember(enable,nand_n,nf)) mult=1 spiceprefix=X}
C {devices/lab_pin.sym} -40 -110 0 1 {name=l1 sig_type=std_logic lab=VREG}
C {devices/lab_pin.sym} -40 -80 0 1 {name=l2 sig_type=std_logic lab=VREG}
C {devices/lab_pin.sym} -80 -80 0 0 {name=l3 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} -40 -50 0 1 {name=l4 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 80 -110 0 1 {name=l5 sig_type=std_logic lab=VREG}
C {devices/lab_pin.sym} 80 -80 0 1 {name=l6 sig_type=std_logic lab=VREG}
C {devices/lab_pin.sym} 40 -80 0 0 {name=l7 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 80 -50 0 1 {name=l8 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 20 10 0 1 {name=l9 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} -20 40 0 0 {name=l10 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 20 40 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 70 0 1 {name=l12 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 20 90 0 1 {name=l13 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} -20 120 0 0 {name=l14 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 20 120 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 150 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {devices/ipin.sym} -240 -200 0 0 {name=p1 lab=EN}
C {devices/ipin.sym} -240 -160 0 0 {name=p2 lab=A}
C {devices/opin.sym} 240 -200 0 0 {name=p3 lab=Y}
C {devices/iopin.sym} 240 -240 0 0 {name=p4 lab=VREG}
C {devices/iopin.sym} 240 -160 0 0 {name=p5 lab=VSS}
