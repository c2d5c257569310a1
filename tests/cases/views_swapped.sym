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
B 5 -152.5 -42.5 -147.5 -37.5 {name=tmode dir=in pinnumber=4}
T {tmode} -125 -46 0 0 0.2 0.2 {}
L 7 -150 -20 -130 -20 {}
B 5 -152.5 -22.5 -147.5 -17.5 {name=trim1 dir=in pinnumber=5}
T {trim0} -125 -26 0 0 0.2 0.2 {}
L 7 -150 0 -130 0 {}
B 5 -152.5 -2.5 -147.5 2.5 {name=trim0 dir=in pinnumber=6}
T {trim1} -125 -6 0 0 0.2 0.2 {}
L 7 -150 20 -130 20 {}
B 5 -152.5 17.5 -147.5 22.5 {name=trim2 dir=in pinnumber=7}
T {trim2} -125 14 0 0 0.2 0.2 {}
L 7 -150 40 -130 40 {}
B 5 -152.5 37.5 -147.5 42.5 {name=trim3 dir=in pinnumber=8}
T {trim3} -125 34 0 0 0.2 0.2 {}
L 7 -150 60 -130 60 {}
B 5 -152.5 57.5 -147.5 62.5 {name=bias_on dir=in pinnumber=9}
T {bias_on} -125 54 0 0 0.2 0.2 {}
L 7 -150 80 -130 80 {}
B 5 -152.5 77.5 -147.5 82.5 {name=drive_on dir=in pinnumber=10}
T {drive_on} -125 74 0 0 0.2 0.2 {}
L 7 130 -60 150 -60 {}
B 5 147.5 -62.5 152.5 -57.5 {name=dp dir=inout pinnumber=11}
T {dp} 125 -66 0 1 0.2 0.2 {}
L 7 130 -40 150 -40 {}
B 5 147.5 -42.5 152.5 -37.5 {name=dn dir=inout pinnumber=12}
T {dn} 125 -46 0 1 0.2 0.2 {}
L 7 -150 100 -130 100 {}
B 5 -152.5 97.5 -147.5 102.5 {name=rfout dir=in pinnumber=13}
T {rfout} -125 94 0 0 0.2 0.2 {}
L 7 130 40 150 40 {}
B 5 147.5 37.5 152.5 42.5 {name=vdet dir=out pinnumber=14}
T {vdet} 125 34 0 1 0.2 0.2 {}
L 7 130 60 150 60 {}
B 5 147.5 57.5 152.5 62.5 {name=vdet_ref dir=out pinnumber=15}
T {vdet_ref} 125 54 0 1 0.2 0.2 {}
L 7 -40 -160 -40 -140 {}
B 5 -42.5 -162.5 -37.5 -157.5 {name=vdd dir=inout pinnumber=16}
T {vdd} -40 -136 0 0 0.2 0.2 {hcenter=true}
L 7 40 -160 40 -140 {}
B 5 37.5 -162.5 42.5 -157.5 {name=vdd_pa dir=inout pinnumber=17}
T {vdd_pa} 40 -136 0 0 0.2 0.2 {hcenter=true}
L 7 0 140 0 160 {}
B 5 -2.5 157.5 2.5 162.5 {name=vss dir=inout pinnumber=18}
T {vss} 0 122 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 -12 0 0 0.3 0.3 {hcenter=true}
T {@name} 135 -160 0 0 0.2 0.2 {}
