detector bench: skitra_det on rfout, 1.8 GHz into 50 ohm
.param pdbm=-12
.param vpk={sqrt(2*50*1e-3*pow(10, pdbm/10))}
.param vpk_low={sqrt(2*50*1e-3*pow(10, -12/10))}
.param vpk_high={sqrt(2*50*1e-3*pow(10, 12/10))}

* load, detector and supply
vsupply vdd 0 {vdd}
vsource source_low 0 dc 0 ac 1 sin(0 {2*vpk} 1.8g)
rsource source rfout 50
rload rfout 0 50
xdet rfout vdet vdet_ref vdd 0 skitra_det
cpin vdet 0 10p
cpinref vdet_ref 0 10p

* the same source and load without the detector
vbare source_bare 0 dc 0 ac 1 sin(0 {2*vpk} 1.8g)
rsourcebare source_bare rfout_bare 50
rloadbare rfout_bare 0 50

* level step for the attack run, off until alterparam
* the step comes after exactly 36 periods, so both sines are in phase
.param step_on=0
vstep source source_low sin(0 {2*(vpk_high-vpk_low)*step_on} 1.8g 20n)

.save v(vdet) v(vdet_ref) v(rfout) v(rfout_bare) v(vdd)
+ v(xdet.sense) v(xdet.hold) v(xdet.sense_ref) v(xdet.hold_ref) i(vsupply)

.control
set names = ( m12 m8 m4 0 4 6 8 10 12 13 )
compose levels values (-12) (-8) (-4) 0 4 6 8 10 12 13
let failed = 0
let k = 0
let vref_v = -1
let idd_ua = -1

* loading of rfout
ac lin 1 1.8g 1.8g
let rfout_loss_db = 20*log10(mag(v(rfout_bare))/mag(v(rfout)))
print rfout_loss_db

* levels
foreach name $names
  let level = levels[k]
  alterparam pdbm = $&level
  reset
  tran 5p 40n 0 5p
  let vdet_avg = -1
  let vref_avg = -1
  meas tran vdet_avg avg v(vdet) from=35n to=40n
  meas tran vref_avg avg v(vdet_ref) from=35n to=40n
  if vdet_avg < 0
    let failed = failed + 1
  end
  echo "vdet_{$name}dbm = $&vdet_avg"
  if k = 0
    let vref_v = vref_avg
    let idd_avg = 1
    meas tran idd_avg avg i(vsupply) from=35n to=40n
    let idd_ua = -idd_avg*1e6
  end

  * device voltages at the top level
  if k = 9
    let diode_v = abs(v(xdet.sense) - v(xdet.hold))
    let diode_ref_v = abs(v(xdet.sense_ref) - v(xdet.hold_ref))
    let follow_vgs = abs(v(xdet.hold) - v(vdet))
    let follow_vgd = abs(v(xdet.hold) - v(vdd))
    let follow_vds = abs(v(vdd) - v(vdet))
    let follow_ref_vgs = abs(v(xdet.hold_ref) - v(vdet_ref))
    let follow_ref_vgd = abs(v(xdet.hold_ref) - v(vdd))
    let follow_ref_vds = abs(v(vdd) - v(vdet_ref))
    let diode_vgs_v = vecmax(diode_v)
    let diode_ref_vgs_v = vecmax(diode_ref_v)
    let follow_vgs_v = vecmax(follow_vgs)
    let follow_vgd_v = vecmax(follow_vgd)
    let follow_vds_v = vecmax(follow_vds)
    let follow_ref_vgs_v = vecmax(follow_ref_vgs)
    let follow_ref_vgd_v = vecmax(follow_ref_vgd)
    let follow_ref_vds_v = vecmax(follow_ref_vds)
    print diode_vgs_v diode_ref_vgs_v follow_vgs_v follow_vgd_v follow_vds_v
    print follow_ref_vgs_v follow_ref_vgd_v follow_ref_vds_v
    compose gate_source values $&diode_vgs_v $&diode_ref_vgs_v $&follow_vgs_v $&follow_ref_vgs_v
    compose gate_drain values 0 $&follow_vgd_v $&follow_ref_vgd_v
    compose drain_source values $&diode_vgs_v $&diode_ref_vgs_v $&follow_vds_v $&follow_ref_vds_v
    let vgs_max_v = vecmax(gate_source)
    let vgd_max_v = vecmax(gate_drain)
    let vds_max_v = vecmax(drain_source)
    print vgs_max_v vgd_max_v vds_max_v
  end
  let k = k + 1
end
print vref_v idd_ua

* attack, -12 to 12 dBm at 20 ns
alterparam pdbm = -12
alterparam step_on = 1
reset
tran 5p 60n 0 5p
let vdet_start = -1
let vdet_end = -1
let t90 = -1
meas tran vdet_start avg v(vdet) from=15n to=20n
meas tran vdet_end avg v(vdet) from=55n to=60n
let v90 = vdet_start + 0.9*(vdet_end - vdet_start)
meas tran t90 when v(vdet)=$&v90 rise=1 from=20n
if t90 < 0
  let failed = failed + 1
end
let attack_ns = (t90 - 20n)*1e9
print attack_ns

if failed > 0
  echo "error: $&failed measurements did not trigger"
end
.endc
.end
