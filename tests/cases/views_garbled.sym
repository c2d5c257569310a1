v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
default_schematic=ignore
}
V {}
S {}
E {}
L 4 -130 -140 130 -140 {}
L 4 -130 140 130 140 {}
L 4 -130 -140 -130 140 {}
L 4 130 -140 130 140 {}
L 7 -150 -100 -130 -100 {}
B 5 -152.5 -102.5 -147.5 -97.5 {name=rfin_p dir=in pinnumber=1}
T {rfin_p} -125 -106 0 0 0.2 0.2 {}
L 7 -150 -80 -130 -80 {}
B 5 -152.5 -82.5 -147.5 -77.5 {name=rfin_n dir=in pinnumber=2}
T {rfin_n} -125 -86 0 0 0.2 0.2 {}
L 7 -150 -60 -130 -60 {}
B 5 -152.5 -62.5 -147.5 -57.5 {name=en dir=in pinnumber=3}
T {en} -125 -66 0 0 0.2 0.2 {}
L 7 -150 -40 -130 -40 {}
B 5 -152.5 -42.5 -147.5 -37.5 {name=tmode dir=in p