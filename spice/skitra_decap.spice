* skitra_decap: supply decoupling unit, thin-oxide mos capacitors with a damped share
.subckt skitra_decap supply vss

* 16 pF an instance at 8 fF/um2; one instance per 1005 um because the kit's bins end at 1.01 mm
* fingers 2 um long and 15 um wide: channel and gate add about 0.5 ohm a unit at 3.6 GHz at ss hot,
* 0.17 ohm for a supply's three; the quasi-static model leaves it out, so the decap_ac bench shows it
* junctions join vss to vss: strips 0.5 um, 34 a side
xdirect1 vss supply vss vss sky130_fd_pr__nfet_01v8 w=1005 l=2 nf=67 ad=255 as=255 pd=1054 ps=1054
xdirect2 vss supply vss vss sky130_fd_pr__nfet_01v8 w=1005 l=2 nf=67 ad=255 as=255 pd=1054 ps=1054
xdirect3 vss supply vss vss sky130_fd_pr__nfet_01v8 w=1005 l=2 nf=67 ad=255 as=255 pd=1054 ps=1054
xdirect4 vss supply vss vss sky130_fd_pr__nfet_01v8 w=1005 l=2 nf=67 ad=255 as=255 pd=1054 ps=1054

* damped share: 48 pF behind 6 ohm, 2 ohm with three units a supply, near the bond loop's impedance
xdamped1 vss damp vss vss sky130_fd_pr__nfet_01v8 w=1005 l=2 nf=67 ad=255 as=255 pd=1054 ps=1054
xdamped2 vss damp vss vss sky130_fd_pr__nfet_01v8 w=1005 l=2 nf=67 ad=255 as=255 pd=1054 ps=1054
xdamped3 vss damp vss vss sky130_fd_pr__nfet_01v8 w=1005 l=2 nf=67 ad=255 as=255 pd=1054 ps=1054
* 48 ohm/sq poly, 8 squares wide
xdamp supply damp sky130_fd_pr__res_generic_po w=8 l=1

* mim over the mos capacitors, 30 units under 30 um a side filling the tile, about 38 pF
xmim supply vss sky130_fd_pr__cap_mim_m3_1 w=27.15 l=23.565 m=30
.ends skitra_decap
