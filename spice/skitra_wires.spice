* skitra_wires: estimated wire loads, dropped net by net as cells are drawn
.subckt skitra_wires gp gn dp dn ct rfout vss
* gate buses along the pair's 100 fingers as extracted from its drawing (110 fF), route from the pre-driver
cgp gp vss 120f
cgn gn vss 120f
* fringe of the pair's drain strips onto its gate fingers, as extracted
cdgp dp gp 45f
cdgn dn gn 45f

* pair's drain strips and bus and the bank's buses and plates as extracted (146 fF), the bank's
* switch-node wiring folded in so that code 7 resonates as with the drawn bank, route to the transformer port
cdp dp vss 260f
cdn dn vss 260f

* centre tap and secondary routes
cct ct vss 50f
crf rfout vss 50f
.ends skitra_wires
