* skitra_det: peak detector on rfout with a replica for vdet_ref
.subckt skitra_det rfout vdet vdet_ref vdd vss

* input divider
* 150 fF over 59 fF puts 0.67 of rfout on the diode and loads rfout with 50 fF
xcin rfout sense sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xcdiv sense vss sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3
* 2.8 kohm returns the charge the hold draws within about 0.6 ns
xrfeed vdd sense vss sky130_fd_pr__res_high_po w=0.35 l=1.8

* rectifier and hold
* near threshold at the 4 uA bleed
xmdiode sense sense hold vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
* 9 fF, the follower gate holds the rest
xchold hold vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
* 5 V device because the hold node rises 0.5 V above vdd at 13 dBm
xmbleed hold bias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* output follower
* 200 uA into the 10 pF pin for a 5 ns attack, wide to stay near weak inversion
xmfollow vdd hold vdet vss sky130_fd_pr__nfet_01v8 w=150 l=0.15 nf=30 ad=21.75 as=23.2 pd=158.7 ps=169.28
* tail: ten times the bias diode, l 1 for output resistance
xmtail vdet bias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=200 l=1 nf=50 ad=29 as=30.16 pd=214.5 ps=223.08

* replica without rf
xcinref sense_ref vss sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xcdivref sense_ref vss sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3
xrfeedref vdd sense_ref vss sky130_fd_pr__res_high_po w=0.35 l=1.8
xmdioderef sense_ref sense_ref hold_ref vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xcholdref hold_ref vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xmbleedref hold_ref bias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmfollowref vdd hold_ref vdet_ref vss sky130_fd_pr__nfet_01v8 w=150 l=0.15 nf=30 ad=21.75 as=23.2 pd=158.7 ps=169.28
xmtailref vdet_ref bias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=200 l=1 nf=50 ad=29 as=30.16 pd=214.5 ps=223.08

* bias reference
* 41 kohm, about 20 uA at tt
xrbias vdd bias vss sky130_fd_pr__res_high_po w=0.35 l=40
* diode, w 20 at l 1: near threshold at 20 ua, mirrors into the bleeds and tails
xmbias bias bias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74
* 0.45 pf holds the bias against rf coupled through the tails
xcbias bias vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15
.ends skitra_det
