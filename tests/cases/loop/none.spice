.subckt ember_ldo VIN VREG VSS
XMN3 d3 fbx tail VSS sky130_fd_pr__nfet_g5v0d10v5 L=8 W=20 nf=1 mult=1 m=1
XRB fb VSS VSS sky130_fd_pr__res_xhigh_po_0p35 L=1000 mult=1 m=1
.ends
