* skitra_decap with its capacitors removed, for the driver's second harmonic without decoupling
* a megohm of poly keeps the cell from being empty and draws about 2 ua
.subckt skitra_decap supply vss
xleak supply vss vss sky130_fd_pr__res_high_po w=0.35 l=175
.ends skitra_decap
