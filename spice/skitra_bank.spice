* skitra_bank: 4-bit binary mim tuning bank, two mirrored single-ended halves
* switch nodes are ports: their dc bias comes from skitra_bank_bias
.subckt skitra_bank dp dn trim0 trim1 trim2 trim3 swp0 swp1 swp2 swp3 swn0 swn1 swn2 swn3 vss

* bit 0, step about 55 ff a half
* ad, pd: 0.4 um strips as drawn, perimeters include the gate edge (permod 1)
* 6.3 um unit mim, every bit built of units: with the core's wiring it puts 1.8 GHz
* two codes inside the bank at ss hot and ff cold
xcp0 dp swp0 sky130_fd_pr__cap_mim_m3_1 w=6.3 l=6.3
xcn0 dn swn0 sky130_fd_pr__cap_mim_m3_1 w=6.3 l=6.3
* 110 um: q of 17 or more at ss hot with the unit above
xmp0 swp0 trim0 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=110 l=0.5 nf=10 ad=22 as=26.4 pd=114 ps=136.8
xmn0 swn0 trim0 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=110 l=0.5 nf=10 ad=22 as=26.4 pd=114 ps=136.8

* bit 1, step about 110 ff a half
* two units a half, each its own instance as drawn
xcp1a dp swp1 sky130_fd_pr__cap_mim_m3_1 w=6.3 l=6.3
xcp1b dp swp1 sky130_fd_pr__cap_mim_m3_1 w=6.3 l=6.3
xcn1a dn swn1 sky130_fd_pr__cap_mim_m3_1 w=6.3 l=6.3
xcn1b dn swn1 sky130_fd_pr__cap_mim_m3_1 w=6.3 l=6.3
* switch twice bit 0, same q
xmp1 swp1 trim1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=220 l=0.5 nf=20 ad=44 as=48.4 pd=228 ps=250.8
xmn1 swn1 trim1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=220 l=0.5 nf=20 ad=44 as=48.4 pd=228 ps=250.8

* bit 2, step about 220 ff a half
* four units a half, each its own instance as drawn
xcp2a dp swp2 sky130_fd_pr__cap_mim_m3_1 w=6.3 l=6.3
xcp2b dp swp2 sky130_fd_pr__cap_mim_m3_1 w=6.3 l=6.3
xcp2c dp swp2 sky130_fd_pr__cap_mim_m3_1 w=6.3 l=6.3
xcp2d dp swp2 sky130_fd_pr__cap_mim_m3_1 w=6.3 l=6.3
xcn2a dn swn2 sky130_fd_pr__cap_mim_m3_1 w=6.3 l=6.3
xcn2b dn swn2 sky130_fd_pr__cap_mim_m3_1 w=6.3 l=6.3
xcn2c dn swn2 sky130_fd_pr__cap_mim_m3_1 w=6.3 l=6.3
xcn2d dn swn2 sky130_fd_pr__cap_mim_m3_1 w=6.3 l=6.3
* switch four times bit 0, same q
xmp2 swp2 trim2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=440 l=0.5 nf=40 ad=88 as=92.4 pd=456 ps=478.8
xmn2 swn2 trim2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=440 l=0.5 nf=40 ad=88 as=92.4 pd=456 ps=478.8

* bit 3, step about 440 ff a half
* eight units a half, each its own instance as drawn
xcp3a dp swp3 sky130_fd_pr__cap_mim_m3_1 w=6.3 l=6.3
xcp3b dp swp3 sky130_fd_pr__cap_mim_m3_1 w=6.3 l=6.3
xcp3c dp swp3 sky130_fd_pr__cap_mim_m3_1 w=6.3 l=6.3
xcp3d dp swp3 sky130_fd_pr__cap_mim_m3_1 w=6.3 l=6.3
xcp3e dp swp3 sky130_fd_pr__cap_mim_m3_1 w=6.3 l=6.3
xcp3f dp swp3 sky130_fd_pr__cap_mim_m3_1 w=6.3 l=6.3
xcp3g dp swp3 sky130_fd_pr__cap_mim_m3_1 w=6.3 l=6.3
xcp3h dp swp3 sky130_fd_pr__cap_mim_m3_1 w=6.3 l=6.3
xcn3a dn swn3 sky130_fd_pr__cap_mim_m3_1 w=6.3 l=6.3
xcn3b dn swn3 sky130_fd_pr__cap_mim_m3_1 w=6.3 l=6.3
xcn3c dn swn3 sky130_fd_pr__cap_mim_m3_1 w=6.3 l=6.3
xcn3d dn swn3 sky130_fd_pr__cap_mim_m3_1 w=6.3 l=6.3
xcn3e dn swn3 sky130_fd_pr__cap_mim_m3_1 w=6.3 l=6.3
xcn3f dn swn3 sky130_fd_pr__cap_mim_m3_1 w=6.3 l=6.3
xcn3g dn swn3 sky130_fd_pr__cap_mim_m3_1 w=6.3 l=6.3
xcn3h dn swn3 sky130_fd_pr__cap_mim_m3_1 w=6.3 l=6.3
* switch eight times bit 0, same q
xmp3 swp3 trim3 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=880 l=0.5 nf=80 ad=176 as=180.4 pd=912 ps=934.8
xmn3 swn3 trim3 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=880 l=0.5 nf=80 ad=176 as=180.4 pd=912 ps=934.8
.ends skitra_bank
