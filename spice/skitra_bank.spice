* skitra_bank: 4-bit binary mim tuning bank, two mirrored single-ended halves
.subckt skitra_bank dp dn trim0 trim1 trim2 trim3 vdd vss

* bit inverters, minimum size: they only set the dc bias of the switch nodes
xinvn0 trim0_b trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinvp0 trim0_b trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xinvn1 trim1_b trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinvp1 trim1_b trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xinvn2 trim2_b trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinvp2 trim2_b trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xinvn3 trim3_b trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinvp3 trim3_b trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* bit 0, step 52 ff a half
* perimeters include the gate edge (permod 1)
* mim sized for the step over the off switch's 59 ff, not for its own value
xcp0 dp swp0 sky130_fd_pr__cap_mim_m3_1 w=6.42 l=6.42
xcn0 dn swn0 sky130_fd_pr__cap_mim_m3_1 w=6.42 l=6.42
* 110 um: q near 17 at ss hot with the mim above
xmp0 swp0 trim0 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=110 l=0.5 nf=10 ad=44 as=52.8 pd=118 ps=141.6
xmn0 swn0 trim0 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=110 l=0.5 nf=10 ad=44 as=52.8 pd=118 ps=141.6
* about 50 kohm, light enough on the off node of the smallest bit
xrp0 swp0 trim0_b vss sky130_fd_pr__res_high_po w=0.35 l=50
xrn0 swn0 trim0_b vss sky130_fd_pr__res_high_po w=0.35 l=50

* bit 1, step 104 ff a half
xcp1 dp swp1 sky130_fd_pr__cap_mim_m3_1 w=9.13 l=9.13
xcn1 dn swn1 sky130_fd_pr__cap_mim_m3_1 w=9.13 l=9.13
* switch twice bit 0, same q
xmp1 swp1 trim1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=220 l=0.5 nf=20 ad=88 as=96.8 pd=236 ps=259.6
xmn1 swn1 trim1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=220 l=0.5 nf=20 ad=88 as=96.8 pd=236 ps=259.6
xrp1 swp1 trim1_b vss sky130_fd_pr__res_high_po w=0.35 l=50
xrn1 swn1 trim1_b vss sky130_fd_pr__res_high_po w=0.35 l=50

* bit 2, step 208 ff a half
xcp2 dp swp2 sky130_fd_pr__cap_mim_m3_1 w=12.98 l=12.98
xcn2 dn swn2 sky130_fd_pr__cap_mim_m3_1 w=12.98 l=12.98
* switch four times bit 0, same q
xmp2 swp2 trim2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=440 l=0.5 nf=40 ad=176 as=184.8 pd=472 ps=495.6
xmn2 swn2 trim2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=440 l=0.5 nf=40 ad=176 as=184.8 pd=472 ps=495.6
xrp2 swp2 trim2_b vss sky130_fd_pr__res_high_po w=0.35 l=50
xrn2 swn2 trim2_b vss sky130_fd_pr__res_high_po w=0.35 l=50

* bit 3, step 416 ff a half
xcp3 dp swp3 sky130_fd_pr__cap_mim_m3_1 w=18.42 l=18.42
xcn3 dn swn3 sky130_fd_pr__cap_mim_m3_1 w=18.42 l=18.42
* switch eight times bit 0, same q
xmp3 swp3 trim3 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=880 l=0.5 nf=80 ad=352 as=360.8 pd=944 ps=967.6
xmn3 swn3 trim3 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=880 l=0.5 nf=80 ad=352 as=360.8 pd=944 ps=967.6
xrp3 swp3 trim3_b vss sky130_fd_pr__res_high_po w=0.35 l=50
xrn3 swn3 trim3_b vss sky130_fd_pr__res_high_po w=0.35 l=50
.ends skitra_bank
