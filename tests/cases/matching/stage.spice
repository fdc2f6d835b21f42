.subckt ember_stage_aux A Y VBP VBN VREG VSS
XM1 up VBP VREG VREG sky130_fd_pr__pfet_01v8_lvt L=2.0 W=0.51 nf=1
+ sa=0 sb=0 sd=0 mult=1 m=1
XM2 Y A up VREG sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.84 nf=1 mult=1 m=1
XM3 Y A down VSS sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.42 nf=1 mult=1 m=1
XM4 down VBN VSS VSS sky130_fd_pr__nfet_01v8 L=2.0 W=1.44 nf=2
+ mult=1 m=1
.ends
