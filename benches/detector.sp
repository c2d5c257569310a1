detector bench: skitra_det on rfout, 1.8 GHz into 50 ohm
.param pdbm=-12
.param freq=1.8e9
.param vpk={sqrt(2*50*1e-3*pow(10, pdbm/10))}
.param vpk_low={sqrt(2*50*1e-3*pow(10, -12/10))}
.param vpk_high={sqrt(2*50*1e-3*pow(10, 12/10))}
.param step_on=0
.csparam freq={freq}

* source, load and detector
vsupply vdd 0 {vdd}
vsource source_low 0 dc 0 ac 1 sin(0 {2*vpk} {freq})
* the step starts after exactly 36 periods, in phase with vsource, at 20 ns for 1.8 GHz
vstep source source_low sin(0 {2*(vpk_high-vpk_low)*step_on} {freq} 20n)
rsource source rfout 50
rload rfout 0 50
vbias_on bias_on_drive 0 {vdd}
rbias_on bias_on_drive bias_on 1k
xdet rfout vdet vdet_ref bias_on vdd 0 skitra_det
cpin vdet 0 10p
cpinref vdet_ref 0 10p

* same source and load without the detector
vbare source_bare 0 dc 0 ac 1 sin(0 {2*vpk} {freq})
rsourcebare source_bare rfout_bare 50
rloadbare rfout_bare 0 50

.save v(vdet) v(vdet_ref) v(rfout) v(rfout_bare) v(vdd) i(vsupply)
+ v(xdet.sense) v(xdet.hold) v(xdet.sense_ref) v(xdet.hold_ref)

.control
* -18 dBm last, below the weakest trim-mode reading at the slow corners
set names = ( m12 m8 m4 0 4 6 8 10 12 13 m18 )
compose levels values (-12) (-8) (-4) 0 4 6 8 10 12 13 (-18)
let k = 0
let vref_v = 0
let idd_ua = 0
let vdet_at4 = 0
let vdet_at12 = 0

* rfout loading
ac lin 1 $&freq $&freq
let rfout_loss_db = 20*log10(mag(v(rfout_bare))/mag(v(rfout)))
print rfout_loss_db

* level sweep
shell rm -f readings.txt
foreach name $names
  let level = levels[k]
  alterparam pdbm = $&level
  reset
  tran 5p 40n 0 5p
  meas tran vdet_avg avg v(vdet) from=35n to=40n
  meas tran vref_now avg v(vdet_ref) from=35n to=40n
  meas tran rfout_pp pp v(rfout) from=35n to=40n
  echo "vdet_{$name}dbm = $&vdet_avg"
  echo "$&vdet_avg $&vref_now $&rfout_pp" >> readings.txt
  if k = 4
    let vdet_at4 = vdet_avg
  end
  if k = 8
    let vdet_at12 = vdet_avg
  end

  if k = 0
    meas tran vref_avg avg v(vdet_ref) from=35n to=40n
    meas tran idd_avg avg i(vsupply) from=35n to=40n
    let vref_v = vref_avg
    let idd_ua = -idd_avg*1e6
  end

  * 1.8 V device voltages at 13 dBm
  if k = 9
    let diode_vgs_v = vecmax(abs(v(xdet.sense) - v(xdet.hold)))
    let diode_ref_vgs_v = vecmax(abs(v(xdet.sense_ref) - v(xdet.hold_ref)))
    let follow_vgs_v = vecmax(abs(v(xdet.hold) - v(vdet)))
    let follow_vgd_v = vecmax(abs(v(xdet.hold) - v(vdd)))
    let follow_vds_v = vecmax(abs(v(vdd) - v(vdet)))
    let follow_ref_vgs_v = vecmax(abs(v(xdet.hold_ref) - v(vdet_ref)))
    let follow_ref_vgd_v = vecmax(abs(v(xdet.hold_ref) - v(vdd)))
    let follow_ref_vds_v = vecmax(abs(v(vdd) - v(vdet_ref)))
    print diode_vgs_v diode_ref_vgs_v follow_vgs_v follow_vgd_v follow_vds_v
    print follow_ref_vgs_v follow_ref_vgd_v follow_ref_vds_v

    * each diode has its gate on its drain
    compose gate_source values $&diode_vgs_v $&diode_ref_vgs_v $&follow_vgs_v $&follow_ref_vgs_v
    * the output pull-downs have gate and source at vss while biased
    let pulldown_v = vecmax(abs(v(vdet)))
    let pulldown_ref_v = vecmax(abs(v(vdet_ref)))
    compose gate_drain values 0 $&follow_vgd_v $&follow_ref_vgd_v $&pulldown_v $&pulldown_ref_v
    compose drain_source values $&diode_vgs_v $&diode_ref_vgs_v $&follow_vds_v $&follow_ref_vds_v $&pulldown_v $&pulldown_ref_v
    let vgs_max_v = vecmax(gate_source)
    let vgd_max_v = vecmax(gate_drain)
    let vds_max_v = vecmax(drain_source)
    print vgs_max_v vgd_max_v vds_max_v
  end
  let k = k + 1
end
print vref_v idd_ua
let rise_v = vdet_at12 - vdet_at4
print rise_v

* attack, -12 to 12 dBm at 20 ns
alterparam pdbm = -12
alterparam step_on = 1
reset
tran 5p 60n 0 5p
meas tran vdet_start avg v(vdet) from=15n to=20n
meas tran vdet_end avg v(vdet) from=55n to=60n
let v90 = vdet_start + 0.9*(vdet_end - vdet_start)
meas tran t90 when v(vdet)=$&v90 rise=1 from=20n
let attack_ns = (t90 - 20n)*1e9
print attack_ns
.endc
.end
