skitra injector: tail current of the trim-mode injector into a resistive tank, 1.8 GHz
.param freq=1.8e9
.param trim_level=1

* supplies
vsupply vdd 0 {vdd}
vsupply_pa vdd_pa 0 {vdd_pa}

* complementary taps, 40 ps edges behind the tap inverter's 200 ohm
vip ip_drive 0 pulse(0 {vdd} 0 40p 40p {0.5/freq-40p} {1/freq})
vin in_drive 0 pulse(0 {vdd} {0.5/freq} 40p 40p {0.5/freq-40p} {1/freq})
rip ip_drive ip 200
rin in_drive in 200

* trim through 1 kohm
vtrim trim_drive 0 {trim_level*vdd}
rtrim trim_drive trim 1k

xdut dp dn ip in trim vdd 0 skitra_inj

* resistive stand-in for the tank, 130 ohm from vdd_pa to each drain, currents taken at vdd_pa
vmeas_p vdd_pa feed_p 0
vmeas_n vdd_pa feed_n 0
rdp feed_p dp 130
rdn feed_n dn 130

.save v(dp) v(dn) i(vmeas_p) i(vmeas_n)

.control
let period = 1/1.8e9
let window_start = 4*period
let window_end = 12*period

* trim mode: tail current steered between the drains
tran 0.5p 6.7n 0 1p
meas tran dp_avg avg i(vmeas_p) from=$&window_start to=$&window_end
meas tran dn_avg avg i(vmeas_n) from=$&window_start to=$&window_end
let tail_ma = 1e3*(dp_avg + dn_avg)
echo tail_ma = $&tail_ma

* trim low: the mirror and its reference are off while the taps still swing
* read 33 to 40 ns after the start, because the floating tail node charges through the
* steering pair for tens of ns and the current is still falling slowly there
alterparam trim_level=0
reset
tran 0.5p 40.1n 0 1p
let off_start = 60*period
let off_end = 72*period
meas tran dp_off avg i(vmeas_p) from=$&off_start to=$&off_end
meas tran dn_off avg i(vmeas_n) from=$&off_start to=$&off_end
let off_ua = 1e6*(dp_off + dn_off)
echo off_ua = $&off_ua
.endc
.end
