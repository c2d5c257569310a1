* skitra_package: bonds and board supplies of every whole-driver bench
* bond 1 nh and 0.1 ohm; board capacitor 100 nf with 0.4 nh and 0.05 ohm; source through 0.2 ohm
* node 0 is the board's ground
.subckt skitra_package vdd vdd_pa vss vdd_source vdd_pa_source

* vdd, two bonds
lvdd_bond1 vdd_board vdd_bond1 1n
rvdd_bond1 vdd_bond1 vdd 0.1
lvdd_bond2 vdd_board vdd_bond2 1n
rvdd_bond2 vdd_bond2 vdd 0.1

* vdd_pa, two bonds
lpa_bond1 vdd_pa_board pa_bond1 1n
rpa_bond1 pa_bond1 vdd_pa 0.1
lpa_bond2 vdd_pa_board pa_bond2 1n
rpa_bond2 pa_bond2 vdd_pa 0.1

* vss, four bonds
lvss_bond1 vss vss_bond1 1n
rvss_bond1 vss_bond1 0 0.1
lvss_bond2 vss vss_bond2 1n
rvss_bond2 vss_bond2 0 0.1
lvss_bond3 vss vss_bond3 1n
rvss_bond3 vss_bond3 0 0.1
lvss_bond4 vss vss_bond4 1n
rvss_bond4 vss_bond4 0 0.1

* board capacitors
cvdd_board vdd_board vdd_cap 100n
lvdd_cap vdd_cap vdd_esr 0.4n
rvdd_cap vdd_esr 0 0.05
cpa_board vdd_pa_board pa_cap 100n
lpa_cap pa_cap pa_esr 0.4n
rpa_cap pa_esr 0 0.05

* sources
rvdd_source vdd_source vdd_board 0.2
rpa_source vdd_pa_source vdd_pa_board 0.2
.ends skitra_package
