skitra driver: whole driver in normal mode, carrier and en bursts
.param code=7
.param kh=0.55
.param period={1/1.8e9}
.param edge=40p
.param t_start={6*period}
.param t_en_fall={42.37*period}
.param t_en_rise={51.61*period}
.param t_stop={60*period}
.param t_end={68*period}

.include spice/skitra_rf.spice

xdut rfin_p rfin_n en tmode trim0 trim1 trim2 trim3 bias_on drive_on rfout vdet vdet_ref vdd vdd_pa 0 skitra_rf kh={kh} lscale={lscale}

* sequencer ready: bias_on and drive_on high, as its output buffers hold them
rbias_on vdd bias_on 1k
rdrive_on vdd drive_on 1k

* supplies through their source resistance
vdd_src vdd_s 0 {vdd}
rdd_src vdd_s vdd_m 0.2
vmdd vdd_m vdd 0
vpa_src vpa_s 0 {vdd_pa}
rpa_src vpa_s vpa_m 0.2
vmpa vpa_m vdd_pa 0

* carrier: complementary, gated in each input's low phase so bursts start and end with both low
vcarp carp 0 pulse(0 {vdd} 0 {edge} {edge} {period/2-edge} {period})
vcarn carn 0 pulse(0 {vdd} {period/2} {edge} {edge} {period/2-edge} {period})
vgatep gatep 0 pwl(0 0 {t_start-period/4} 0 {t_start-period/4+10p} 1 {t_stop-period/4} 1 {t_stop-period/4+10p} 0)
vgaten gaten 0 pwl(0 0 {t_start+period/4} 0 {t_start+period/4+10p} 1 {t_stop+period/4} 1 {t_stop+period/4+10p} 0)
bsrcp srcp 0 v=v(carp)*v(gatep)
bsrcn srcn 0 v=v(carn)*v(gaten)
rsrcp srcp rfin_p 50
rsrcn srcn rfin_n 50

* en falls and rises while the carrier runs
ven en_s 0 pwl(0 {vdd} {t_en_fall} {vdd} {t_en_fall+100p} 0 {t_en_rise} 0 {t_en_rise+100p} {vdd})
ren en_s en 1k
vtm tm_s 0 0
rtm tm_s tmode 1k

* code pins from the fuse block
vb0 b0 0 {vdd*(code-2*floor(code/2))}
vb1 b1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vb2 b2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vb3 b3 0 {vdd*(floor(code/8)-2*floor(code/16))}
rb0 b0 trim0 1k
rb1 b1 trim1 1k
rb2 b2 trim2 1k
rb3 b3 trim3 1k

* load and tester pins
rload rfout 0 50
cdet vdet 0 10p
cref vdet_ref 0 10p

.csparam t_start={t_start}
.csparam t_en_fall={t_en_fall}
.csparam t_en_rise={t_en_rise}
.csparam t_stop={t_stop}
.csparam t_end={t_end}
.tran 2p {t_end} 0 4p
.control
save v(rfout) i(vmpa) i(vmdd) v(xdut.dp) v(xdut.dn) v(vdet) v(vdet_ref) v(xdut.swp3) v(xdut.swn3)
run
wrdata driver.txt v(rfout) i(vmpa) i(vmdd) v(xdut.dp) v(xdut.dn) v(vdet) v(vdet_ref) v(xdut.swp3) v(xdut.swn3)
echo "$&t_start $&t_en_fall $&t_en_rise $&t_stop $&t_end" > times.txt
.endc
.end
