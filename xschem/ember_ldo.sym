v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -30 40 -30 {}
L 4 -40 30 40 30 {}
L 4 -40 -30 -40 30 {}
L 4 40 -30 40 30 {}
L 4 -60 0 -40 0 {}
L 4 40 0 60 0 {}
L 4 0 30 0 50 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=VIN dir=inout}
B 5 57.5 -2.5 62.5 2.5 {name=VREG dir=out}
B 5 -2.5 47.5 2.5 52.5 {name=VSS dir=inout}
T {@symname} -40 -50 0 0 0.2 0.2 {}
T {@name} 10 35 0 0 0.2 0.2 {}
T {VIN} -35 -5 0 0 0.15 0.15 {}
T {VREG} 35 -5 0 1 0.15 0.15 {}
T {VSS} -8 15 0 0 0.15 0.15 {}
