* skitra: the transmit driver with its wake-up sequencer
.subckt skitra rfin_p rfin_n en tmode trim0 trim1 trim2 trim3 wake ref_clk rst_n rfout vdet vdet_ref ready vdd vdd_pa vss
+ kh=0.55 lscale=1
xrf rfin_p rfin_n en tmode trim0 trim1 trim2 trim3 bias_on drive_on rfout vdet vdet_ref vdd vdd_pa vss skitra_rf
+ kh={kh} lscale={lscale}
xseq wake ref_clk rst_n bias_on drive_on ready vdd vss skitra_seq

* wake pull-down, about 100 kohm, as on en and tmode
xwake_pulldown wake vss vss sky130_fd_pr__res_high_po w=0.35 l=100
.ends skitra
