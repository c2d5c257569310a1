skitra trimmode: whole driver in trim mode, injector driving the tank, detector reading
.param code=7
.param freq=1.8e9
.param period={1/freq}
.param edge=40p
.param t_end={54*period}

.include spice/skitra_core.spice
.include spice/skitra_rf.spice
.include benches/package.spice

xdut rfin_p rfin_n en tmode trim0 trim1 trim2 trim3 bias_on drive_on rfout rfout_ret vdet vdet_ref vdd vdd_pa vss
+ skitra_rf lscale={lscale}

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
vcarp srcp vss pulse(0 {vdd} {period/4} {edge} {edge} {period/2-edge} {period})
vcarn srcn vss pulse(0 {vdd} {3*period/4} {edge} {edge} {period/2-edge} {period})
rsrcp srcp rfin_p 50
rsrcn srcn rfin_n 50

ven en_s vss {vdd}
ren en_s en 1k
vtm tm_s vss {vdd}
rtm tm_s tmode 1k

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

.csparam t_end={t_end}
.csparam freq={freq}
.tran 2p {t_end} 0 5p
.control
save v(rfout) v(vdet) v(vdet_ref) v(xdut.xcore.gp) v(xdut.xcore.gn) v(vss) i(vmpa) i(vmdd)
run
wrdata trimmode.txt v(rfout) v(vdet) v(vdet_ref) v(xdut.xcore.gp,vss) v(xdut.xcore.gn,vss) i(vmpa) i(vmdd)
echo "$&t_end $&freq" > times.txt
.endc
.end
