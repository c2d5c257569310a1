* skitra: the transmit driver with its wake-up sequencer
.subckt skitra rfin_p rfin_n en tmode trim0 trim1 trim2 trim3 wake ref_clk rst_n rfout rfout_ret vdet vdet_ref ready
+ vdd vdd_pa vss kh=0.55 lscale=1
xrf rfin_p rfin_n en tmode trim0 trim1 trim2 trim3 bias_on drive_on rfout rfout_ret vdet vdet_ref vdd vdd_pa vss
+ skitra_rf kh={kh} lscale={lscale}
xseq wake ref_clk rst_n bias_on drive_on ready vdd vss skitra_seq
.ends skitra
