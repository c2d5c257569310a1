* port list over continuation lines, parameters after it
.subckt skitra_core rfin_p rfin_n en tmode trim0 trim1 trim2 trim3
+ bias_on drive_on dp dn rfout
* detector and supplies
+ vdet vdet_ref vdd vdd_pa vss lscale = 1
+ kh=0.55
r1 vdd vss 1k
.ends
