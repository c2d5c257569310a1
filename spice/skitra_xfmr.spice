* skitra_xfmr: lumped centre-tapped step-down transformer
.subckt skitra_xfmr dp dn ct rfout rfout_ret kh=0.55 lscale=1
* primary halves, 9.0 nH differential for any kh: 2 lh (1 + kh)
* kh 0.55 leaves lh (1 - kh) = 1.31 nH per drain to the tap, common-mode resonance near 3.36 GHz with 1.5 pF a drain
lpa dp pa {4.5n/(1+kh)*lscale}
rpa pa ct {3.635*lscale}
lpb ct pb {4.5n/(1+kh)*lscale}
rpb pb dn {3.635*lscale}

* secondary 2.6 nH, hot end at rfout, cold end on its own return
ls rfout sa {2.6n*lscale}
rs sa rfout_ret {2.10*lscale}

* k 0.756 primary to secondary: 1.8285 nH of mutual inductance a half, 0.6655 at kh 0.55
kh lpa lpb {kh}
kpa lpa ls {1.8285/sqrt(4.5/(1+kh)*2.6)}
kpb lpb ls {1.8285/sqrt(4.5/(1+kh)*2.6)}
.ends skitra_xfmr
