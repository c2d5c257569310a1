* skitra_inj: trim-mode current injector into the tank
.subckt skitra_inj dp dn ip in trim vdd vss

* trim inverter
xinvn trim_bar trim vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinvp trim_bar trim vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* reference, switched at its top so it draws nothing outside trim mode
* l 0.18 because the switch sits off with vdd across it in power-down, and at l 0.15 it
* would leak 0.6 ua at ff and 85 c; 26 um keeps the drop under 50 mv at 0.3 ma
xsw top trim_bar vdd vdd sky130_fd_pr__pfet_01v8 w=26 l=0.18 nf=4 ad=3.77 as=5.655 pd=27.16 ps=40.74
* 3.2 kohm, about 0.3 ma at tt; 1.41 um is the nearest width the kit draws, l set for the same resistance
xref top bias vss sky130_fd_pr__res_high_po w=1.41 l=13.14
* 60/0.5 um diode, one tenth of the tail, long for matching
xdiode bias bias vss vss sky130_fd_pr__nfet_01v8 w=60 l=0.5 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32
* holds the mirror off while the reference is open
xoff bias trim_bar vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* tail, ten times the reference
xtail tail bias vss vss sky130_fd_pr__nfet_01v8 w=600 l=0.5 nf=60 ad=87 as=89.9 pd=617.4 ps=638

* steering pair, thick oxide because the drains reach 4.3 v after trim at ff cold,
* 4.85 v there at code 0
xsp dp ip tail vss sky130_fd_pr__nfet_g5v0d10v5 w=60 l=0.5 nf=12 ad=24 as=28 pd=69.6 ps=81.2
xsn dn in tail vss sky130_fd_pr__nfet_g5v0d10v5 w=60 l=0.5 nf=12 ad=24 as=28 pd=69.6 ps=81.2
.ends skitra_inj
