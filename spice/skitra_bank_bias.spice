* skitra_bank_bias: dc bias of the bank's switch nodes from the code pins
* kept apart from the drawn bank: these 1.8 v devices and poly resistors carry only dc,
* so the bank stays one thick-oxide region of switches and mims
.subckt skitra_bank_bias trim0 trim1 trim2 trim3 swp0 swp1 swp2 swp3 swn0 swn1 swn2 swn3 vdd vss

* bit inverters, minimum size: they only set the dc bias of the switch nodes
xinvn0 trim0_b trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinvp0 trim0_b trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xinvn1 trim1_b trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinvp1 trim1_b trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xinvn2 trim2_b trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinvp2 trim2_b trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xinvn3 trim3_b trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinvp3 trim3_b trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* about 50 kohm, light enough on the off node of the smallest bit
xrp0 swp0 trim0_b vss sky130_fd_pr__res_high_po w=0.35 l=50
xrn0 swn0 trim0_b vss sky130_fd_pr__res_high_po w=0.35 l=50
* the same on every bit: only dc flows
xrp1 swp1 trim1_b vss sky130_fd_pr__res_high_po w=0.35 l=50
xrn1 swn1 trim1_b vss sky130_fd_pr__res_high_po w=0.35 l=50
xrp2 swp2 trim2_b vss sky130_fd_pr__res_high_po w=0.35 l=50
xrn2 swn2 trim2_b vss sky130_fd_pr__res_high_po w=0.35 l=50
xrp3 swp3 trim3_b vss sky130_fd_pr__res_high_po w=0.35 l=50
xrn3 swn3 trim3_b vss sky130_fd_pr__res_high_po w=0.35 l=50
.ends skitra_bank_bias
