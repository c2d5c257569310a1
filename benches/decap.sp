skitra decap: capacitance and impedance of one decoupling unit

* the unit's supply biased at vdd behind 50 ohm, vss on ground
vsource source 0 dc {vdd} ac 1
rsource source supply 50
xdut supply 0 skitra_decap

.control
* capacitance from the imaginary part of the admittance at 10 MHz
ac lin 1 10e6 10e6
let z = 50*v(supply)/(1 - v(supply))
let c_pf = 1e12*imag(1/z)/(2*pi*10e6)
let c_pf = real(c_pf)
echo c_pf = $&c_pf

* at the bond loop's resonance and at the second harmonic
ac lin 1 580e6 580e6
let z = 50*v(supply)/(1 - v(supply))
let z580_ohm = real(mag(z))
echo z580_ohm = $&z580_ohm

ac lin 1 3.6e9 3.6e9
let z = 50*v(supply)/(1 - v(supply))
let z3600_ohm = real(mag(z))
echo z3600_ohm = $&z3600_ohm
.endc
.end
