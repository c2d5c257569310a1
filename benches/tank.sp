skitra tank: impedance at the drains with the pair and the injector off
.param code=7
.param kh=0.55
.include spice/skitra_core.spice
.include spice/skitra_rf.spice
.include spice/skitra_xfmr.spice
.include spice/skitra_wires.spice

xdut rfin_p rfin_n en tmode trim0 trim1 trim2 trim3 bias_on drive_on rfout rfout_ret vdet vdet_ref vdd vdd_pa 0 skitra_rf kh={kh} lscale={lscale}

* sequencer ready: bias_on and drive_on high, as its output buffers hold them
rbias_on vdd bias_on 1k
rdrive_on vdd drive_on 1k

* supplies
vdd vdd 0 {vdd}
vpa pa 0 {vdd_pa}
rpa pa vdd_pa 0.1

* carrier, enable and trim mode held low
vlow low 0 0
rrfp low rfin_p 1k
rrfn low rfin_n 1k
ren low en 1k
rtmode low tmode 1k

* code bits
vtrim0 bit0 0 {vdd*(floor(code) - 2*floor(code/2))}
vtrim1 bit1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vtrim2 bit2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vtrim3 bit3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
rtrim0 bit0 trim0 1k
rtrim1 bit1 trim1 1k
rtrim2 bit2 trim2 1k
rtrim3 bit3 trim3 1k

* loads
rload rfout rfout_ret 50
vret rfout_ret 0 0
rvdet vdet 0 1meg
rvdet_ref vdet_ref 0 1meg

* drain drives: differential, then both drains against vss
idiff xdut.dn xdut.dp dc 0 ac 1
icmp 0 xdut.dp dc 0 ac 0
icmn 0 xdut.dn dc 0 ac 0

.control
save xdut.dp xdut.dn rfout

ac lin 2001 1.0e9 3.0e9
let zdiff = v(xdut.dp) - v(xdut.dn)
let zre = real(zdiff)
let zim = imag(zdiff)
wrdata tank_diff.txt zre zim
let tre = real(v(rfout))
let tim = imag(v(rfout))
wrdata tank_rfout.txt tre tim

* transfer to rfout up to the fifth harmonic of the trim carrier
ac lin 901 1.0e9 10.0e9
let tre = real(v(rfout))
let tim = imag(v(rfout))
wrdata tank_rfout_wide.txt tre tim

alter idiff acmag = 0
alter icmp acmag = 1
alter icmn acmag = 1
ac lin 2001 2.0e9 6.0e9
let zcmre = real(v(xdut.dp))
let zcmim = imag(v(xdut.dp))
wrdata tank_cm.txt zcmre zcmim
.endc
.end
