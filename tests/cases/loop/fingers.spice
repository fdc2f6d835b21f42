.subckt ember_ldo VIN VREG VSS
X0 d3 fb tail VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.29 as=0.29 pd=2.58 ps=2.58 w=10 l=8
X1 tail fb d3 VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.29 as=0.29 pd=2.58 ps=2.58 w=10 l=8
C0 fb VSS 1.2f
.ends
