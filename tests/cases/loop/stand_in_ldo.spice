* A behavioural stand-in for ember_ldo with its ports in another order. Its input device m3 has its gate on fb,
* and the rest of the loop is ideal with a pole at 1.59 kHz.
.subckt ember_ldo VREG VIN VSS
.model stand_in nmos level=1 vto=0.5 kp=200u tox=10n
m3 d3 fb VSS VSS stand_in w=1u l=1u
rdrain VIN d3 150k
eamp a VSS d3 VSS 2
rpole a b 10k
cpole b VSS 10n
eout VREG VSS b VSS 1
rtop VREG fb 100k
rbottom fb VSS 100k
.ends
