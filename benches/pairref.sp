skitra pairref: pre-driver and pair into the reference tank
.param cref=1.2p
.param tran_run=1
.param kh=0.55
.param period={1/1.8e9}
.param edge=40p
.param t_end={30*period}

.include spice/skitra_predrv.spice
.include spice/skitra_pair.spice
.include spice/skitra_inj.spice
.include spice/skitra_xfmr.spice
.include spice/skitra_wires.spice
.include spice/skitra_decap.spice

xpredrv rfin_p rfin_n en tmode drive_on gp gn ip in trim vdd 0 skitra_predrv
xpair dp dn gp gn 0 skitra_pair
xinj dp dn ip in trim vdd 0 skitra_inj
xxfmr dp dn vdd_pa rfout 0 skitra_xfmr kh={kh} lscale={lscale}
xwires gp gn ip in dp dn vdd_pa rfout 0 skitra_wires

* reference tank: ideal capacitance from each drain in place of the bank and fixed mim
crefp dp 0 {cref}
crefn dn 0 {cref}
rload rfout 0 50

* decoupling as in the macro, three units a supply
xdecap_pa1 vdd_pa 0 skitra_decap
xdecap_pa2 vdd_pa 0 skitra_decap
xdecap_pa3 vdd_pa 0 skitra_decap
xdecap_dd1 vdd 0 skitra_decap
xdecap_dd2 vdd 0 skitra_decap
xdecap_dd3 vdd 0 skitra_decap

* supplies through their source resistance
vdd_src vdd_s 0 {vdd}
rdd_src vdd_s vdd_m 0.2
vmdd vdd_m vdd 0
vpa_src vpa_s 0 {vdd_pa}
rpa_src vpa_s vpa_m 0.2
vmpa vpa_m vdd_pa 0

* complementary carrier behind 50 ohm, both inputs low at time zero
vcarp srcp 0 pulse(0 {vdd} {period/4} {edge} {edge} {period/2-edge} {period})
vcarn srcn 0 pulse(0 {vdd} {3*period/4} {edge} {edge} {period/2-edge} {period})
rsrcp srcp rfin_p 50
rsrcn srcn rfin_n 50

ven en_s 0 {vdd}
ren en_s en 1k
vtm tm_s 0 0
rtm tm_s tmode 1k
vdrive_on drive_on_s 0 {vdd}
rdrive_on drive_on_s drive_on 1k

* differential drive for the ac run only
idiff dn dp dc 0 ac 1

.csparam t_end={t_end}
.csparam tran_run={tran_run}
.control
save v(dp) v(dn) v(rfout) i(vmpa) i(vmdd)
ac lin 121 1.5e9 2.1e9
let zre = real(v(dp) - v(dn))
let zim = imag(v(dp) - v(dn))
wrdata pairref_diff.txt zre zim
if tran_run > 0
  tran 2p $&t_end 0 4p
  wrdata pairref.txt v(rfout) i(vmpa) i(vmdd) v(dp) v(dn)
  echo "$&t_end" > times.txt
end
.endc
.end
