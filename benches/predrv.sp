skitra predrv: pre-driver into the switching pair, 1.8 GHz
.param freq=1.8e9
.param tmode_level=0
.param en_level=1
.param en_source_ohm=1k
.param drive_on_level=1
.include spice/skitra_wires.spice

* supplies
vsupply vdd 0 {vdd}
vsupply_pa vdd_pa 0 {vdd_pa}

* complementary carrier, 40 ps edges behind the transceiver's 100 ohm
vrf_p rf_p 0 pulse(0 {vdd} 0 40p 40p {0.5/freq-40p} {1/freq})
vrf_n rf_n 0 pulse(0 {vdd} {0.5/freq} 40p 40p {0.5/freq-40p} {1/freq})
rrf_p rf_p rfin_p 100
rrf_n rf_n rfin_n 100

* static controls through 1 kohm
ven en_drive 0 {en_level*vdd}
vtmode tmode_drive 0 {tmode_level*vdd}
vdrive_on drive_on_drive 0 {drive_on_level*vdd}
ren en_drive en {en_source_ohm}
rtmode tmode_drive tmode 1k
rdrive_on drive_on_drive drive_on 1k

xdut rfin_p rfin_n en tmode drive_on gp gn ip in trim vdd 0 skitra_predrv

* pair with a resistive stand-in for the tank, 130 ohm from vdd_pa to each drain
xpair dp dn gp gn 0 skitra_pair
rdp vdd_pa dp 130
rdn vdd_pa dn 130
xwires gp gn ip in dp dn vdd_pa 0 0 skitra_wires

* injector steering gates as the tap's load, and its trim inverter
xinj_p dp ip inj_tail 0 sky130_fd_pr__nfet_g5v0d10v5 w=60 l=0.5 nf=12 ad=24 as=28 pd=69.6 ps=81.2
xinj_n dn in inj_tail 0 sky130_fd_pr__nfet_g5v0d10v5 w=60 l=0.5 nf=12 ad=24 as=28 pd=69.6 ps=81.2
rinj_tail inj_tail 0 400
xtrim_load_n trim_bar trim 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtrim_load_p trim_bar trim vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

.save v(gp) v(gn) v(ip) v(in) v(trim) v(vdd) i(vsupply)

.control
let period = 1/1.8e9
let window_start = 2*period
let window_end = 10*period

* normal mode
tran 0.5p 6n 0 1p
let supply = v(vdd)[0]
let low = 0.2*supply
let high = 0.8*supply
meas tran cross_gp_rising find v(gp) when v(gp)=v(gn) rise=8
meas tran cross_gp_falling find v(gp) when v(gp)=v(gn) fall=8
let vcross_v = min(cross_gp_rising, cross_gp_falling)
echo vcross_v = $&vcross_v

meas tran gp_rise_s trig v(gp) val=$&low rise=8 targ v(gp) val=$&high rise=8
meas tran gp_fall_s trig v(gp) val=$&high fall=8 targ v(gp) val=$&low fall=8
meas tran gn_rise_s trig v(gn) val=$&low rise=8 targ v(gn) val=$&high rise=8
meas tran gn_fall_s trig v(gn) val=$&high fall=8 targ v(gn) val=$&low fall=8
let gp_rise_ps = 1e12*gp_rise_s
let gp_fall_ps = 1e12*gp_fall_s
let gn_rise_ps = 1e12*gn_rise_s
let gn_fall_ps = 1e12*gn_fall_s
echo gp_rise_ps = $&gp_rise_ps
echo gp_fall_ps = $&gp_fall_ps
echo gn_rise_ps = $&gn_rise_ps
echo gn_fall_ps = $&gn_fall_ps
let edge_max_ps = max(max(gp_rise_ps, gp_fall_ps), max(gn_rise_ps, gn_fall_ps))
let skew_ps = max(abs(gp_rise_ps - gn_rise_ps), abs(gp_fall_ps - gn_fall_ps))
echo edge_max_ps = $&edge_max_ps
echo skew_ps = $&skew_ps

meas tran supply_current avg i(vsupply) from=$&window_start to=$&window_end
let predrv_mw = -1e3*supply*supply_current
echo predrv_mw = $&predrv_mw

meas tran ip_normal_peak_v max v(ip) from=$&window_start to=$&window_end
meas tran in_normal_peak_v max v(in) from=$&window_start to=$&window_end
meas tran trim_normal_peak_v max v(trim) from=$&window_start to=$&window_end

* trim mode: the pair's gates stay low while the tap swings
alterparam tmode_level=1
reset
tran 0.5p 6n 0 1p
meas tran gp_trim_peak_v max v(gp) from=$&window_start to=$&window_end
meas tran gn_trim_peak_v max v(gn) from=$&window_start to=$&window_end
meas tran ip_trim_max max v(ip) from=$&window_start to=$&window_end
meas tran ip_trim_min min v(ip) from=$&window_start to=$&window_end
let ip_trim_swing_v = ip_trim_max - ip_trim_min
echo ip_trim_swing_v = $&ip_trim_swing_v
meas tran trim_trim_low_v min v(trim) from=$&window_start to=$&window_end

* en left open: the internal pull-down must disable both chains
alterparam tmode_level=0
alterparam en_source_ohm=1e12
reset
tran 0.5p 3n 0 1p
meas tran gp_open_en_peak_v max v(gp) from=$&period to=3n
meas tran gn_open_en_peak_v max v(gn) from=$&period to=3n

* drive_on low with en and tmode high: gates, taps and trim stay low
alterparam en_source_ohm=1k
alterparam tmode_level=1
alterparam drive_on_level=0
reset
tran 0.5p 3n 0 1p
meas tran gp_drive_off_peak_v max v(gp) from=$&period to=3n
meas tran gn_drive_off_peak_v max v(gn) from=$&period to=3n
meas tran ip_drive_off_peak_v max v(ip) from=$&period to=3n
meas tran in_drive_off_peak_v max v(in) from=$&period to=3n
meas tran trim_drive_off_peak_v max v(trim) from=$&period to=3n
.endc
.end
