* skitra_wires: estimated wire loads, dropped net by net as cells are drawn
.subckt skitra_wires gp gn dp dn ct rfout vss
* gate buses along 100 fingers, met2 about 150 um
cgp gp vss 40f
cgn gn vss 40f

* drain buses to the transformer ports, met4 about 200 um
cdp dp vss 60f
cdn dn vss 60f

* centre tap and secondary routes
cct ct vss 50f
crf rfout vss 50f
.ends skitra_wires
