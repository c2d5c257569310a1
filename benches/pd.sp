skitra pd: power-down, every input low, no clock; a second die with its sequencer unpowered
.param code=7
.param t_end=300n
* en_level=1 holds en high, for the current of a pulled-down pin
.param en_level=0

.include spice/skitra_core.spice
.include spice/skitra_rf.spice
.include spice/skitra_seq.spice
.include spice/skitra.spice
.include benches/package.spice

* die with its sequencer in power-down
xdut rfin_p rfin_n en tmode trim0 trim1 trim2 trim3 wake ref_clk rst_n rfout rfout_ret vdet vdet_ref ready vdd vdd_pa vss
+ skitra lscale={lscale}

* supplies through the package, currents taken at the macro's pins
vdd_src vdd_s 0 {vdd}
vpa_src vpa_s 0 {vdd_pa}
xpackage vdd_bond vpa_bond vss vdd_s vpa_s skitra_package
vmdd vdd_bond vdd 0
vmpa vpa_bond vdd_pa 0

* every input low behind its driver, referred to the macro's vss; the code pins at code 7 from the fuses
vlow low vss 0
rclk low ref_clk 50
rrst low rst_n 1k
rwake low wake 1k
rrfp low rfin_p 50
rrfn low rfin_n 50
ven en_s vss {en_level*vdd}
ren en_s en 1k
rtm low tmode 1k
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

* die whose sequencer domain is off: bias_on and drive_on left open, held by the macro's pull-downs
xopen open_rfin_p open_rfin_n open_en open_tmode open_trim0 open_trim1 open_trim2 open_trim3 open_bias_on
+ open_drive_on open_rfout open_rfout_ret open_vdet open_vdet_ref open_vdd open_vdd_pa open_vss skitra_rf lscale={lscale}
xpackage_open open_vdd_bond open_vpa_bond open_vss vdd_s vpa_s skitra_package
vmdd_open open_vdd_bond open_vdd 0
vmpa_open open_vpa_bond open_vdd_pa 0
vlow_open open_low open_vss 0
rrfp_open open_low open_rfin_p 50
rrfn_open open_low open_rfin_n 50
ren_open open_low open_en 1k
rtm_open open_low open_tmode 1k
vb0_open open_b0 open_vss {vdd*(code-2*floor(code/2))}
vb1_open open_b1 open_vss {vdd*(floor(code/2)-2*floor(code/4))}
vb2_open open_b2 open_vss {vdd*(floor(code/4)-2*floor(code/8))}
vb3_open open_b3 open_vss {vdd*(floor(code/8)-2*floor(code/16))}
rb0_open open_b0 open_trim0 1k
rb1_open open_b1 open_trim1 1k
rb2_open open_b2 open_trim2 1k
rb3_open open_b3 open_trim3 1k
rload_open open_rfout open_rfout_ret 50
vret_open open_rfout_ret 0 0
cdet_open open_vdet 0 10p
cref_open open_vdet_ref 0 10p

.tran 1n {t_end}
.control
save i(vmpa) i(vmdd) i(ven) i(vmpa_open) i(vmdd_open) v(open_bias_on) v(open_drive_on)
run
wrdata pd.txt i(vmpa) i(vmdd) i(ven) i(vmpa_open) i(vmdd_open)
.endc
.end
