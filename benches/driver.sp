skitra driver: whole driver in normal mode, carrier and en bursts
.param code=7
.param kh=0.55
.param period={1/1.8e9}
.param edge=40p
.param t_start={6*period}
.param t_en_fall={42.37*period}
.param t_en_rise={51.61*period}
.param t_stop={60*period}
* idle current is read once the ring of the bonds with the decoupling has died away
.param t_end={t_stop+28n}

.include spice/skitra_core.spice
.include spice/skitra_rf.spice
.include benches/package.spice

xdut rfin_p rfin_n en tmode trim0 trim1 trim2 trim3 bias_on drive_on rfout rfout_ret vdet vdet_ref vdd vdd_pa vss
+ skitra_rf kh={kh} lscale={lscale}

* sequencer ready: bias_on and drive_on high, as its output buffers hold them
rbias_on vdd bias_on 1k
rdrive_on vdd drive_on 1k

* supplies through the package, currents taken at the macro's pins
vdd_src vdd_s 0 {vdd}
vpa_src vpa_s 0 {vdd_pa}
xpackage vdd_bond vpa_bond vss vdd_s vpa_s skitra_package
vmdd vdd_bond vdd 0
vmpa vpa_bond vdd_pa 0

* signals from elsewhere on the die, referred to the macro's vss
* carrier: complementary, gated in each input's low phase so bursts start and end with both low
vcarp carp 0 pulse(0 {vdd} 0 {edge} {edge} {period/2-edge} {period})
vcarn carn 0 pulse(0 {vdd} {period/2} {edge} {edge} {period/2-edge} {period})
vgatep gatep 0 pwl(0 0 {t_start-period/4} 0 {t_start-period/4+10p} 1 {t_stop-period/4} 1 {t_stop-period/4+10p} 0)
vgaten gaten 0 pwl(0 0 {t_start+period/4} 0 {t_start+period/4+10p} 1 {t_stop+period/4} 1 {t_stop+period/4+10p} 0)
bsrcp srcp vss v=v(carp)*v(gatep)
bsrcn srcn vss v=v(carn)*v(gaten)
rsrcp srcp rfin_p 50
rsrcn srcn rfin_n 50

* en falls and rises while the carrier runs
ven en_s vss pwl(0 {vdd} {t_en_fall} {vdd} {t_en_fall+100p} 0 {t_en_rise} 0 {t_en_rise+100p} {vdd})
ren en_s en 1k
vtm tm_s vss 0
rtm tm_s tmode 1k

* code pins from the fuse block
vb0 b0 vss {vdd*(code-2*floor(code/2))}
vb1 b1 vss {vdd*(floor(code/2)-2*floor(code/4))}
vb2 b2 vss {vdd*(floor(code/4)-2*floor(code/8))}
vb3 b3 vss {vdd*(floor(code/8)-2*floor(code/16))}
rb0 b0 trim0 1k
rb1 b1 trim1 1k
rb2 b2 trim2 1k
rb3 b3 trim3 1k

* load at the pads, its return and the tester's pins on the board's ground
rload rfout rfout_ret 50
vret rfout_ret 0 0
cdet vdet 0 10p
cref vdet_ref 0 10p

.csparam t_start={t_start}
.csparam t_en_fall={t_en_fall}
.csparam t_en_rise={t_en_rise}
.csparam t_stop={t_stop}
.csparam t_end={t_end}
.tran 2p {t_end} 0 4p
.control
save v(rfout) i(vmpa) i(vmdd) v(xdut.dp) v(xdut.dn) v(vdet) v(vdet_ref) v(xdut.xcore.swp3) v(xdut.xcore.swn3) v(vdd) v(vdd_pa) v(vss)
run
* drains, bank nodes and supplies against the macro's own vss
wrdata driver.txt v(rfout) i(vmpa) i(vmdd) v(xdut.dp,vss) v(xdut.dn,vss) v(vdet) v(vdet_ref) v(xdut.xcore.swp3,vss) v(xdut.xcore.swn3,vss) v(vdd,vss) v(vdd_pa,vss)
echo "$&t_start $&t_en_fall $&t_en_rise $&t_stop $&t_end" > times.txt
.endc
.end
