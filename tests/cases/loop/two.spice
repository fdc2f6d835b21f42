.subckt ember_ldo VIN VREG VSS
XMN3 d3 fb tail VSS sky130_fd_pr__nfet_g5v0d10v5 L=8 W=20 nf=1 mult=1 m=1
XMN5 d5 fb tail VSS sky130_fd_pr__nfet_g5v0d10v5 L=8 W=20 nf=1 mult=1 m=1
.ends
