skitra wake: reset, wake-up, standby, a burst cut by wake, power-down
.param code=7
.param kh=0.55
.param period={1/1.8e9}
.param edge=40p
.param tclk={1/38.4e6}
.param clk_edge=1n
.param t_clk0=10n
.param t_reset=40n
* wake mid-cycle, and its fall 3 ns before an edge, so the outputs fall on the third edge
.param t_wake={t_clk0+3.5*tclk}
.param k_ready={4+17}
.param t_ready={t_clk0+k_ready*tclk}
.param t_en_rise={t_ready+130n}
.param t_start={ceil((t_en_rise+20n)/period)*period}
.param k_wake_fall={ceil((t_start+15n-t_clk0)/tclk)}
.param t_wake_fall={t_clk0+k_wake_fall*tclk-3n}
.param t_off={t_clk0+(k_wake_fall+2)*tclk}
.param t_stop={ceil((t_off+15n)/period)*period}
.param t_en_fall={t_stop+5n}
.param t_clk_stop={t_clk0+(k_wake_fall+3.5)*tclk}
* a long tail at the coarse step, so that power-down is read after the nodes have settled
.param t_end={t_clk_stop+1.5u}

.include spice/skitra_core.spice
.include spice/skitra_rf.spice
.include spice/skitra_seq.spice
.include spice/skitra.spice
.include benches/package.spice

xdut rfin_p rfin_n en tmode trim0 trim1 trim2 trim3 wake ref_clk rst_n rfout rfout_ret vdet vdet_ref ready vdd vdd_pa vss
+ skitra kh={kh} lscale={lscale}

* supplies through the package, currents taken at the macro's pins
vdd_src vdd_s 0 {vdd}
vpa_src vpa_s 0 {vdd_pa}
xpackage vdd_bond vpa_bond vss vdd_s vpa_s skitra_package
vmdd vdd_bond vdd 0
vmpa vpa_bond vdd_pa 0

* signals from elsewhere on the die, referred to the macro's vss

* reference clock, 38.4 MHz from a 50 ohm driver, stopped after the edge that follows power-down
vclk clk_s vss pulse(0 {vdd} {t_clk0-clk_edge/2} {clk_edge} {clk_edge} {tclk/2-clk_edge} {tclk} {k_wake_fall+4})
rclk clk_s ref_clk 50

* power-on reset, then wake
vrst rst_s vss pwl(0 0 {t_reset} 0 {t_reset+1n} {vdd})
rrst rst_s rst_n 1k
vwake wake_s vss pwl(0 0 {t_wake} 0 {t_wake+1n} {vdd} {t_wake_fall} {vdd} {t_wake_fall+1n} 0)
rwake wake_s wake 1k

* carrier: complementary, a counted burst so that it starts and ends with both inputs low
* and leaves no breakpoints outside the burst
.param cycles={floor((t_stop-t_start)/period+0.5)}
vcarp srcp vss pulse(0 {vdd} {t_start} {edge} {edge} {period/2-edge} {period} {cycles})
vcarn srcn vss pulse(0 {vdd} {t_start+period/2} {edge} {edge} {period/2-edge} {period} {cycles})
rsrcp srcp rfin_p 50
rsrcn srcn rfin_n 50

* en rises in standby and falls after the carrier stops, both inputs low
ven en_s vss pwl(0 0 {t_en_rise} 0 {t_en_rise+1n} {vdd} {t_en_fall} {vdd} {t_en_fall+1n} 0)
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

* load and pins
rload rfout rfout_ret 50
vret rfout_ret 0 0
cdet vdet 0 10p
cref vdet_ref 0 10p
cready ready vss 1p

.csparam t_wake={t_wake}
.csparam t_start={t_start}
.csparam t_wake_fall={t_wake_fall}
.csparam t_stop={t_stop}
.csparam t_end={t_end}
.tran 1n {t_end}
.control
save v(rfout) i(vmpa) i(vmdd) v(xdut.xrf.dp) v(xdut.xrf.dn) v(vdet_ref) v(ref_clk) v(wake) v(xdut.bias_on) v(xdut.drive_on) v(ready) v(vss)
run
* logic and drains against the macro's vss
wrdata wake.txt v(rfout) i(vmpa) i(vmdd) v(xdut.xrf.dp,vss) v(xdut.xrf.dn,vss) v(vdet_ref) v(ref_clk,vss) v(wake,vss) v(xdut.bias_on,vss) v(xdut.drive_on,vss) v(ready,vss)
echo "$&t_wake $&t_start $&t_wake_fall $&t_stop $&t_end" > times.txt
.endc
.end
