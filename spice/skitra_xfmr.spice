* skitra_xfmr: lumped centre-tapped step-down transformer
.subckt skitra_xfmr dp dn ct rfout vss
* primary halves, 9.0 nH differential with kh 0.4
lpa dp pa {3.214n*lscale}
rpa pa ct {3.635*lscale}
lpb ct pb {3.214n*lscale}
rpb pb dn {3.635*lscale}

* secondary 2.6 nH, hot end at rfout
ls rfout sa {2.6n*lscale}
rs sa vss {2.10*lscale}

* k 0.756 primary to secondary, split as 0.633 per half
kh lpa lpb 0.4
kpa lpa ls 0.633
kpb lpb ls 0.633
.ends skitra_xfmr
