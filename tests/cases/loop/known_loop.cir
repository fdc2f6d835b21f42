* An amplifier of gain -gain with a pole at 1 kHz drives fb through rs. The loop closes through fbp,
* loaded by rl and by cl, which puts a second pole at 20 kHz whatever the split of rs and rl.
.subckt known_loop vss gain=10 rs=1k rl=5k
eamp a vss vss fbp {gain}
rpole a b 1k
cpole b vss {1/(6.283185307179586*1k*1k)}
ebuffer c vss b vss 1
rsource c fb {rs}
rload fbp vss {rl}
cload fbp vss {(rs+rl)/(6.283185307179586*20k*rs*rl)}
.ends
