* skitra_core: the hard analog macro, everything but the transformer and the sequencer
.subckt skitra_core rfin_p rfin_n en tmode trim0 trim1 trim2 trim3 bias_on drive_on dp dn rfout vdet vdet_ref
+ vdd vdd_pa vss
xpredrv rfin_p rfin_n en tmode drive_on gp gn ip in trim vdd vss skitra_predrv
xpair dp dn gp gn vss skitra_pair
xbank dp dn trim0 trim1 trim2 trim3 swp0 swp1 swp2 swp3 swn0 swn1 swn2 swn3 vss skitra_bank
xbias trim0 trim1 trim2 trim3 swp0 swp1 swp2 swp3 swn0 swn1 swn2 swn3 vdd vss skitra_bank_bias
xinj dp dn ip in trim vdd vss skitra_inj
xdet rfout vdet vdet_ref bias_on vdd vss skitra_det
xtank dp dn vss skitra_tank
xwires gp gn ip in dp dn vdd_pa rfout vss skitra_wires

* decoupling, three units a supply: 340 pF of mos, 145 pF of it damped, and 115 pF of mim over it
* two units a supply let both rails dip past their targets at the burst's start at ff cold
xdecap_dd1 vdd vss skitra_decap
xdecap_dd2 vdd vss skitra_decap
xdecap_dd3 vdd vss skitra_decap
xdecap_pa1 vdd_pa vss skitra_decap
xdecap_pa2 vdd_pa vss skitra_decap
xdecap_pa3 vdd_pa vss skitra_decap

* sequencer outputs held low while its domain is off or unreset, about 100 kohm as on en and tmode
xbias_on_pulldown bias_on vss vss sky130_fd_pr__res_high_po w=0.35 l=100
xdrive_on_pulldown drive_on vss vss sky130_fd_pr__res_high_po w=0.35 l=100
.ends skitra_core
