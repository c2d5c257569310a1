* skitra_wires: estimated wire loads, dropped net by net as cells are drawn
.subckt skitra_wires gp gn dp dn ct rfout vss
* pre-driver's last stage to the pair's gate bus, met3 about 40 um
cgp gp vss 10f
cgn gn vss 10f

* pair's and bank's drain buses and the injector to the transformer port, met4 10 um wide, about 120 um
cdp dp vss 20f
cdn dn vss 20f

* centre tap and secondary routes
cct ct vss 50f
crf rfout vss 50f
.ends skitra_wires
