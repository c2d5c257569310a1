* skitra_predrv: gated inverter chains driving the pair gates, with the trim-mode tap
.subckt skitra_predrv rfin_p rfin_n en tmode drive_on gp gn ip in trim vdd vss

* every pfet that sits off with vdd across it in power-down is drawn at l 0.18, where it leaks
* about 0.08 na/um at ff and 85 c against 32 na/um at l 0.15. pfet_01v8_hvt leaks less, but its
* ff model has only a third of the pfet_01v8 drive, and the gates then crossed at 1.09 v at ff cold.

* mode decode, static
* minimum sizes: these nets move only at mode changes
xtmode_inv_n tmode_bar tmode vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xtmode_inv_p tmode_bar tmode vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.5 as=0.5 pd=3 ps=3
xnormal_nand_na normal_bar en normal_nand_stack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.42 as=0.42 pd=2.68 ps=2.68
xnormal_nand_nb normal_nand_stack tmode_bar normal_nand_stack2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.42 as=0.42 pd=2.68 ps=2.68
xnormal_nand_nc normal_nand_stack2 drive_on vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.42 as=0.42 pd=2.68 ps=2.68
xnormal_nand_pa normal_bar en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.42 as=0.42 pd=2.68 ps=2.68
xnormal_nand_pb normal_bar tmode_bar vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.42 as=0.42 pd=2.68 ps=2.68
xnormal_nand_pc normal_bar drive_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.42 as=0.42 pd=2.68 ps=2.68
* stiffer: holds normal against kickback from the two stacks
xnormal_inv_n normal normal_bar vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=1 as=1 pd=5 ps=5
xnormal_inv_p normal normal_bar vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.18 nf=1 ad=2 as=2 pd=9 ps=9
xtrim_nand_na trim_bar en trim_nand_stack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.42 as=0.42 pd=2.68 ps=2.68
xtrim_nand_nb trim_nand_stack tmode trim_nand_stack2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.42 as=0.42 pd=2.68 ps=2.68
xtrim_nand_nc trim_nand_stack2 drive_on vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.42 as=0.42 pd=2.68 ps=2.68
xtrim_nand_pa trim_bar en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.42 as=0.42 pd=2.68 ps=2.68
xtrim_nand_pb trim_bar tmode vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.42 as=0.42 pd=2.68 ps=2.68
xtrim_nand_pc trim_bar drive_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.42 as=0.42 pd=2.68 ps=2.68
xtrim_inv_n trim trim_bar vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=1 as=1 pd=5 ps=5
xtrim_inv_p trim trim_bar vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.18 nf=1 ad=2 as=2 pd=9 ps=9

* en and tmode pull-downs, about 100 kohm
xen_pulldown en vss vss sky130_fd_pr__res_high_po w=0.35 l=100
xtmode_pulldown tmode vss vss sky130_fd_pr__res_high_po w=0.35 l=100

* gp chain
* gate nand: 31 fF on rfin, drives 88 fF of stage 1
xgate_p_na stage1_p rfin_p gate_p_stack vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=3 as=6 pd=13 ps=26
xgate_p_nb gate_p_stack normal vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=3 as=6 pd=13 ps=26
xgate_p_pa stage1_p rfin_p vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 ad=3 as=6 pd=13 ps=26
xgate_p_pb stage1_p normal vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 ad=3 as=6 pd=13 ps=26
* stage 1: fanout 3.0 into stage 2, pfet 44 um at l 0.18 for the drive of 36 um at l 0.15
xstage1_p_n stage2_p stage1_p vss vss sky130_fd_pr__nfet_01v8 w=14 l=0.15 nf=4 ad=3.5 as=5.25 pd=16 ps=24
xstage1_p_p stage2_p stage1_p vdd vdd sky130_fd_pr__pfet_01v8 w=44 l=0.18 nf=8 ad=11 as=13.75 pd=48 ps=60
* stage 2: fanout 4.1, nfet-heavy so a gate rise leads the opposite fall
* nfet 60 um for the larger gate of the l 0.18 last-stage pfet, 56 ps gate rise at ss
xstage2_p_n stage3_p stage2_p vss vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=10 ad=15 as=18 pd=65 ps=78
xstage2_p_p stage3_p stage2_p vdd vdd sky130_fd_pr__pfet_01v8 w=140 l=0.15 nf=28 ad=35 as=37.5 pd=154 ps=165
* last stage into 1.7 pF of pair gate: 20 to 80 % edges near 55 ps at ss, wide pfet lifts the crossing
xstage3_p_n gp stage3_p vss vss sky130_fd_pr__nfet_01v8 w=150 l=0.15 nf=30 ad=37.5 as=40 pd=165 ps=176
xstage3_p_p gp stage3_p vdd vdd sky130_fd_pr__pfet_01v8 w=560 l=0.18 nf=112 ad=140 as=142.5 pd=616 ps=627
* gate pull-down, about 55 kohm, holds the gate low without vdd
xgp_pulldown gp vss vss sky130_fd_pr__res_high_po w=0.35 l=54

* ip tap, trim mode only, into about 0.12 pF of injector gate
* nand 8 um: at 4 um the drawn tap's edges at ss cold cut the injection at the upper trim
* frequency and moved the trim balance by two codes
xtap_p_na tap_p rfin_p tap_p_stack vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xtap_p_nb tap_p_stack trim vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xtap_p_pa tap_p rfin_p vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xtap_p_pb tap_p trim vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* pfet 30 um at l 0.18 for the drive of 24 um at l 0.15
xtap_inv_p_n ip tap_p vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=2.5 as=5 pd=11 ps=22
xtap_inv_p_p ip tap_p vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=0.18 nf=6 ad=7.5 as=10 pd=33 ps=44

* gn chain
* gate nand: 31 fF on rfin, drives 88 fF of stage 1
xgate_n_na stage1_n rfin_n gate_n_stack vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=3 as=6 pd=13 ps=26
xgate_n_nb gate_n_stack normal vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=3 as=6 pd=13 ps=26
xgate_n_pa stage1_n rfin_n vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 ad=3 as=6 pd=13 ps=26
xgate_n_pb stage1_n normal vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 ad=3 as=6 pd=13 ps=26
* stage 1: fanout 3.0 into stage 2, pfet 44 um at l 0.18 for the drive of 36 um at l 0.15
xstage1_n_n stage2_n stage1_n vss vss sky130_fd_pr__nfet_01v8 w=14 l=0.15 nf=4 ad=3.5 as=5.25 pd=16 ps=24
xstage1_n_p stage2_n stage1_n vdd vdd sky130_fd_pr__pfet_01v8 w=44 l=0.18 nf=8 ad=11 as=13.75 pd=48 ps=60
* stage 2: fanout 4.1, nfet-heavy so a gate rise leads the opposite fall
* nfet 60 um for the larger gate of the l 0.18 last-stage pfet, 56 ps gate rise at ss
xstage2_n_n stage3_n stage2_n vss vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=10 ad=15 as=18 pd=65 ps=78
xstage2_n_p stage3_n stage2_n vdd vdd sky130_fd_pr__pfet_01v8 w=140 l=0.15 nf=28 ad=35 as=37.5 pd=154 ps=165
* last stage into 1.7 pF of pair gate: 20 to 80 % edges near 55 ps at ss, wide pfet lifts the crossing
xstage3_n_n gn stage3_n vss vss sky130_fd_pr__nfet_01v8 w=150 l=0.15 nf=30 ad=37.5 as=40 pd=165 ps=176
xstage3_n_p gn stage3_n vdd vdd sky130_fd_pr__pfet_01v8 w=560 l=0.18 nf=112 ad=140 as=142.5 pd=616 ps=627
* gate pull-down, about 55 kohm, holds the gate low without vdd
xgn_pulldown gn vss vss sky130_fd_pr__res_high_po w=0.35 l=54

* in tap, trim mode only, into about 0.12 pF of injector gate
* nand 8 um: at 4 um the drawn tap's edges at ss cold cut the injection at the upper trim
* frequency and moved the trim balance by two codes
xtap_n_na tap_n rfin_n tap_n_stack vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xtap_n_nb tap_n_stack trim vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xtap_n_pa tap_n rfin_n vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xtap_n_pb tap_n trim vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* pfet 30 um at l 0.18 for the drive of 24 um at l 0.15
xtap_inv_n_n in tap_n vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=2.5 as=5 pd=11 ps=22
xtap_inv_n_p in tap_n vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=0.18 nf=6 ad=7.5 as=10 pd=33 ps=44
.ends skitra_predrv
