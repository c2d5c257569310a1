* skitra_inj: trim-mode current injector into the tank
.subckt skitra_inj dp dn ip in tmode vdd vss

* tmode inverter
xinvn tmode_b tmode vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinvp tmode_b tmode vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* reference, switched at its top so it draws nothing in normal mode
* 20 um pfet: under 50 mv drop at 0.3 ma
xsw top tmode_b vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
* 3.3 kohm, about 0.3 ma at tt
xref top bias vss sky130_fd_pr__res_high_po w=1 l=9
* 60/0.5 um diode, one tenth of the tail, long for matching
xdiode bias bias vss vss sky130_fd_pr__nfet_01v8 w=60 l=0.5 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32
* holds the mirror off while the reference is open
xoff bias tmode_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* tail, ten times the reference
xtail tail bias vss vss sky130_fd_pr__nfet_01v8 w=600 l=0.5 nf=60 ad=87 as=89.9 pd=617.4 ps=638

* steering pair, thick oxide because the drains reach 3.7 v in normal mode
xsp dp ip tail vss sky130_fd_pr__nfet_g5v0d10v5 w=60 l=0.5 nf=12 ad=24 as=28 pd=69.6 ps=81.2
xsn dn in tail vss sky130_fd_pr__nfet_g5v0d10v5 w=60 l=0.5 nf=12 ad=24 as=28 pd=69.6 ps=81.2
.ends skitra_inj
