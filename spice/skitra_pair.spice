* skitra_pair: inverse class-d switching pair
.subckt skitra_pair dp dn gp gn vss
* 1000 um, l 0.5: ron near 4 ohm at 1.8 V gate, 100 fingers of 10 um keep poly gate resistance low
* ad, pd: 50 drain strips 10 x 0.4 um as drawn; as, ps: 51 source strips; perimeters include the gate edge (permod 1)
xmp dp gp vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1000 l=0.5 nf=100 ad=200 as=204 pd=1040 ps=1060.8
xmn dn gn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1000 l=0.5 nf=100 ad=200 as=204 pd=1040 ps=1060.8
.ends skitra_pair
