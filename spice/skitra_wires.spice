* skitra_wires: estimated loads of the wiring between the drawn cells, until the top is assembled
.subckt skitra_wires gp gn ip in dp dn ct rfout vss
* pre-driver's met3 outputs to the pair's gate buses, abutted, a few um
cgp gp vss 10f
cgn gn vss 10f

* pre-driver's taps round the pair and the bank to the injector, met4 about 250 um
cip ip vss 20f
cin in vss 20f

* pair's and bank's drain buses and the injector to the transformer port, met4 10 um wide, about 120 um
cdp dp vss 20f
cdn dn vss 20f

* centre tap and secondary routes
cct ct vss 50f
crf rfout vss 50f
.ends skitra_wires
