* skitra_rf: transformer-coupled inverse class-d transmit driver, enabled by the sequencer
.subckt skitra_rf rfin_p rfin_n en tmode trim0 trim1 trim2 trim3 bias_on drive_on rfout vdet vdet_ref vdd vdd_pa vss
+ kh=0.55 lscale=1
xpredrv rfin_p rfin_n en tmode drive_on gp gn ip in trim vdd vss skitra_predrv
xpair dp dn gp gn vss skitra_pair
xbank dp dn trim0 trim1 trim2 trim3 swp0 swp1 swp2 swp3 swn0 swn1 swn2 swn3 vss skitra_bank
xbias trim0 trim1 trim2 trim3 swp0 swp1 swp2 swp3 swn0 swn1 swn2 swn3 vdd vss skitra_bank_bias
xinj dp dn ip in trim vdd vss skitra_inj
xxfmr dp dn vdd_pa rfout vss skitra_xfmr kh={kh} lscale={lscale}
xdet rfout vdet vdet_ref bias_on vdd vss skitra_det
xwires gp gn dp dn vdd_pa rfout vss skitra_wires

* fixed tank from each drain to vss, about 0.15 pF each, the rest of 0.89 pF after the bank halves
* single-ended rather than across, so the common-mode resonance sits near 3.36 GHz, where h3 is lowest
xcsep dp vss sky130_fd_pr__cap_mim_m3_1 w=8.52 l=8.52
xcsen dn vss sky130_fd_pr__cap_mim_m3_1 w=8.52 l=8.52

* vdd_pa decoupling, 20 pF against the 2f0 centre-tap current
xcpa1 vdd_pa vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70
xcpa2 vdd_pa vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70
.ends skitra_rf
