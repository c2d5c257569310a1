* skitra_tank: fixed tank capacitance from each drain to vss
.subckt skitra_tank dp dn vss

* about 0.15 pF each, the rest of 0.89 pF after the bank halves
* single-ended rather than across, so the common-mode resonance sits near 3.36 GHz, where h3 is lowest
xcsep dp vss sky130_fd_pr__cap_mim_m3_1 w=8.52 l=8.52
xcsen dn vss sky130_fd_pr__cap_mim_m3_1 w=8.52 l=8.52
.ends skitra_tank
