* skitra_det: peak detector on rfout with a replica for vdet_ref
.subckt skitra_det rfout vdet vdet_ref bias_on vdd vss

* bias_on inverter, minimum sizes: moves only at wake and power-down
xoff_n bias_off bias_on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xoff_p bias_off bias_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* input divider
* 150 fF over 59 fF puts 0.67 of rfout on the diode and loads rfout with 50 fF
* top plate on sense, as in the replica, so that cin's bottom plate loads rfout and not sense
xcin sense rfout sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xcdiv sense vss sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3
* switches that sit off in power-down are at l 0.18, which leaks about 0.1 na/um at ff and 85 c
* against 30 na/um at l 0.15; 40 um is about 0.1 kohm, which holds the attack under 5 ns at ss hot
xfeed_switch feed bias_off vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.18 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
* 2.7 kohm and the switch's 0.1 kohm return the charge the hold draws within about 0.6 ns
xrfeed feed sense vss sky130_fd_pr__res_high_po w=0.35 l=1.73

* rectifier and hold
* near threshold at the 4 uA bleed
xmdiode sense sense hold vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
* 9 fF, the follower gate holds the rest
xchold hold vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
* 5 V device because the hold node rises 0.5 V above vdd at 13 dBm
xmbleed hold bias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* holds the follower off in power-down, 5 V for the same reason, w 1 to add little to the hold
xhold_off hold bias_off vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output follower
* 200 uA into the 10 pF pin for a 5 ns attack, wide to stay near weak inversion
xmfollow vdd hold vdet vss sky130_fd_pr__nfet_01v8 w=150 l=0.15 nf=30 ad=21.75 as=23.2 pd=158.7 ps=169.28
* tail: ten times the bias diode, l 1 for output resistance
xmtail vdet bias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=200 l=1 nf=50 ad=29 as=30.16 pd=214.5 ps=223.08
* pin held at vss in power-down; w 2, a few hundred ohms, empties a 10 pF pin load within tens of ns
xvdet_off vdet bias_off vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* replica without rf
xcinref sense_ref vss sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xcdivref sense_ref vss sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3
xfeed_switch_ref feed_ref bias_off vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.18 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xrfeedref feed_ref sense_ref vss sky130_fd_pr__res_high_po w=0.35 l=1.73
xmdioderef sense_ref sense_ref hold_ref vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xcholdref hold_ref vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xmbleedref hold_ref bias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xhold_off_ref hold_ref bias_off vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmfollowref vdd hold_ref vdet_ref vss sky130_fd_pr__nfet_01v8 w=150 l=0.15 nf=30 ad=21.75 as=23.2 pd=158.7 ps=169.28
xmtailref vdet_ref bias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=200 l=1 nf=50 ad=29 as=30.16 pd=214.5 ps=223.08
xvdet_off_ref vdet_ref bias_off vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bias reference, switched at its top; w 12 at l 0.18 drops under 10 mv at 20 ua
xbias_switch bias_top bias_off vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.18 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
* 41 kohm, about 20 uA at tt, in four straight pieces: 9.25 um each has the
* resistance of one 40 um piece once the three extra heads are counted
xrbias_a bias_top bias_mid1 vss sky130_fd_pr__res_high_po w=0.35 l=9.25
xrbias_b bias_mid1 bias_mid2 vss sky130_fd_pr__res_high_po w=0.35 l=9.25
xrbias_c bias_mid2 bias_mid3 vss sky130_fd_pr__res_high_po w=0.35 l=9.25
xrbias_d bias_mid3 bias vss sky130_fd_pr__res_high_po w=0.35 l=9.25
* diode, w 20 at l 1: near threshold at 20 ua, mirrors into the bleeds and tails
xmbias bias bias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74
* 0.45 pf holds the bias against rf coupled through the tails
xcbias bias vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15
* mirror gate at vss while off, minimum size: the bias node is already switched off at its top
xbias_off bias bias_off vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends skitra_det
