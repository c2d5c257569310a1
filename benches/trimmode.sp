skitra trimmode: whole driver in trim mode, injector driving the tank, detector reading
.param code=7
.param freq=1.8e9
.param period={1/freq}
.param edge=40p
.param t_end={54*period}

.include spice/skitra_rf.spice

xdut rfin_p rfin_n en tmode trim0 trim1 trim2 trim3 bias_on drive_on rfout vdet vdet_ref vdd vdd_pa 0 skitra_rf lscale={lscale}

* sequencer ready: bias_on and drive_on high, as its output buffers hold them
rbias_on vdd bias_on 1k
rdrive_on vdd drive_on 1k

vdd_src vdd_s 0 {vdd}
rdd_src vdd_s vdd_m 0.2
vmdd vdd_m vdd 0
vpa_src vpa_s 0 {vdd_pa}
rpa_src vpa_s vpa_m 0.2
vmpa vpa_m vdd_pa 0

vcarp srcp 0 pulse(0 {vdd} {period/4} {edge} {edge} {period/2-edge} {period})
vcarn srcn 0 pulse(0 {vdd} {3*period/4} {edge} {edge} {period/2-edge} {period})
rsrcp srcp rfin_p 50
rsrcn srcn rfin_n 50

ven en_s 0 {vdd}
ren en_s en 1k
vtm tm_s 0 {vdd}
rtm tm_s tmode 1k

vb0 b0 0 {vdd*(code-2*floor(code/2))}
vb1 b1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vb2 b2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vb3 b3 0 {vdd*(floor(code/8)-2*floor(code/16))}
rb0 b0 trim0 1k
rb1 b1 trim1 1k
rb2 b2 trim2 1k
rb3 b3 trim3 1k

rload rfout 0 50
cdet vdet 0 10p
cref vdet_ref 0 10p

.csparam t_end={t_end}
.csparam freq={freq}
.tran 2p {t_end} 0 5p
.control
save v(rfout) v(vdet) v(vdet_ref) v(xdut.gp) v(xdut.gn) i(vmpa) i(vmdd)
run
wrdata trimmode.txt v(rfout) v(vdet) v(vdet_ref) v(xdut.gp) v(xdut.gn) i(vmpa) i(vmdd)
echo "$&t_end $&freq" > times.txt
.endc
.end
