skitra bankbias: dc bias of the bank's switch nodes at codes 0 and 15
.param code_level=0

* supplies
vsupply vdd 0 {vdd}
vsupply_pa vdd_pa 0 {vdd_pa}

* code pins through 1 kohm, every bit at the same level
vtrim0 trim0_drive 0 {code_level*vdd}
vtrim1 trim1_drive 0 {code_level*vdd}
vtrim2 trim2_drive 0 {code_level*vdd}
vtrim3 trim3_drive 0 {code_level*vdd}
rtrim0 trim0_drive trim0 1k
rtrim1 trim1_drive trim1 1k
rtrim2 trim2_drive trim2 1k
rtrim3 trim3_drive trim3 1k

xdut trim0 trim1 trim2 trim3 swp0 swp1 swp2 swp3 swn0 swn1 swn2 swn3 vdd 0 skitra_bank_bias

* the bank's switches as the load, drains fed from vdd_pa as in the predrv bench
xbank dp dn trim0 trim1 trim2 trim3 swp0 swp1 swp2 swp3 swn0 swn1 swn2 swn3 0 skitra_bank
rdp vdd_pa dp 130
rdn vdd_pa dn 130

.control
* code 0: every switch off, its node pulled up to vdd
op
let off_min_v = min(min(min(v(swp0), v(swp1)), min(v(swp2), v(swp3))), min(min(v(swn0), v(swn1)), min(v(swn2), v(swn3))))
echo off_min_v = $&off_min_v

* code 15: every switch on, its node held at vss
alterparam code_level=1
reset
op
let on_max_v = max(max(max(v(swp0), v(swp1)), max(v(swp2), v(swp3))), max(max(v(swn0), v(swn1)), max(v(swn2), v(swn3))))
echo on_max_v = $&on_max_v
.endc
.end
