v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -60 -40 60 -40 60 40 -60 40 -60 -40 {}
L 4 -80 0 -60 0 {}
L 7 60 0 80 0 {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=EN dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=T[20:0] dir=out}
B 5 -2.5 -62.5 2.5 -57.5 {name=VREG dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
T {@symname} -50 -30 0 0 0.2 0.2 {}
T {@name} -50 45 0 0 0.2 0.2 {}
T {EN} -55 -5 0 0 0.15 0.15 {}
T {T[20:0]} 55 -5 0 1 0.15 0.15 {}
