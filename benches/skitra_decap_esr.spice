* skitra_decap with series resistance: the unit of spice/ plus the channel and gate resistance that its quasi-static model leaves out
* a bench view for make decap-esr through benches/records.toml; the devices must match spice/skitra_decap.spice (tests/test_decap.py)
.subckt skitra_decap supply vss

xdirect1 vss direct vss vss sky130_fd_pr__nfet_01v8 w=1005 l=2 nf=67 ad=255 as=255 pd=1054 ps=1054
xdirect2 vss direct vss vss sky130_fd_pr__nfet_01v8 w=1005 l=2 nf=67 ad=255 as=255 pd=1054 ps=1054
xdirect3 vss direct vss vss sky130_fd_pr__nfet_01v8 w=1005 l=2 nf=67 ad=255 as=255 pd=1054 ps=1054
xdirect4 vss direct vss vss sky130_fd_pr__nfet_01v8 w=1005 l=2 nf=67 ad=255 as=255 pd=1054 ps=1054

xdamped1 vss damped vss vss sky130_fd_pr__nfet_01v8 w=1005 l=2 nf=67 ad=255 as=255 pd=1054 ps=1054
xdamped2 vss damped vss vss sky130_fd_pr__nfet_01v8 w=1005 l=2 nf=67 ad=255 as=255 pd=1054 ps=1054
xdamped3 vss damped vss vss sky130_fd_pr__nfet_01v8 w=1005 l=2 nf=67 ad=255 as=255 pd=1054 ps=1054
xdamp supply damp sky130_fd_pr__res_generic_po w=8 l=1
xmim supply vss sky130_fd_pr__cap_mim_m3_1 w=27.15 l=23.565 m=30

* added resistance of each branch from make decap-ac at ss hot, 3.6 GHz, gate at vdd_pa: 0.471 ohm direct, 0.627 ohm damped
* sized on the poly's 58.6 ohm/sq there, so it falls with the poly toward tt as the channel does
xdirect_esr supply direct sky130_fd_pr__res_generic_po w=124.7 l=1
xdamped_esr damp damped sky130_fd_pr__res_generic_po w=93.5 l=1
.ends skitra_decap
