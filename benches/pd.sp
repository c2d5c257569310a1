skitra pd: power-down, every input low, no clock
.param code=7
.param t_end=300n
* en_level=1 holds en high, for the current of a pulled-down pin
.param en_level=0

.include spice/skitra_rf.spice
.include spice/skitra_seq.spice
.include spice/skitra.spice

xdut rfin_p rfin_n en tmode trim0 trim1 trim2 trim3 wake ref_clk rst_n rfout vdet vdet_ref ready vdd vdd_pa 0 skitra
+ lscale={lscale}

* supplies through their source resistance
vdd_src vdd_s 0 {vdd}
rdd_src vdd_s vdd_m 0.2
vmdd vdd_m vdd 0
vpa_src vpa_s 0 {vdd_pa}
rpa_src vpa_s vpa_m 0.2
vmpa vpa_m vdd_pa 0

* every input low behind its driver, the code pins at code 7 from the fuses
vlow low 0 0
rclk low ref_clk 50
rrst low rst_n 1k
rwake low wake 1k
rrfp low rfin_p 50
rrfn low rfin_n 50
ven en_s 0 {en_level*vdd}
ren en_s en 1k
rtm low tmode 1k
vb0 b0 0 {vdd*(code-2*floor(code/2))}
vb1 b1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vb2 b2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vb3 b3 0 {vdd*(floor(code/8)-2*floor(code/16))}
rb0 b0 trim0 1k
rb1 b1 trim1 1k
rb2 b2 trim2 1k
rb3 b3 trim3 1k

* load and pins
rload rfout 0 50
cdet vdet 0 10p
cref vdet_ref 0 10p
cready ready 0 1p

.tran 1n {t_end}
.control
save i(vmpa) i(vmdd) i(ven)
run
wrdata pd.txt i(vmpa) i(vmdd) i(ven)
.endc
.end
