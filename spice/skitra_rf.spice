* skitra_rf: the macro with its transformer; the secondary returns on its own pin
.subckt skitra_rf rfin_p rfin_n en tmode trim0 trim1 trim2 trim3 bias_on drive_on rfout rfout_ret vdet vdet_ref
+ vdd vdd_pa vss kh=0.55 lscale=1
xcore rfin_p rfin_n en tmode trim0 trim1 trim2 trim3 bias_on drive_on dp dn rfout vdet vdet_ref vdd vdd_pa vss
+ skitra_core
xxfmr dp dn vdd_pa rfout rfout_ret skitra_xfmr kh={kh} lscale={lscale}
.ends skitra_rf
