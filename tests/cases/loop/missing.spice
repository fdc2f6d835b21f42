.subckt ember_ring_aux A Y VREG VSS
XM1 Y fb VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 mult=1 m=1
.ends
