skitra idle: static input states and supply orders
.param rp=0 rn=0 enable=1 trimmode=0 pa_first=0
.param t_dd={1n+pa_first*60n}
.param t_pa={61n-pa_first*60n}

.include spice/skitra_core.spice
.include spice/skitra_rf.spice
.include benches/package.spice

xdut rfin_p rfin_n en tmode trim0 trim1 trim2 trim3 bias_on drive_on rfout rfout_ret vdet vdet_ref vdd vdd_pa vss
+ skitra_rf lscale={lscale}

* sequencer ready: bias_on and drive_on high, as its output buffers hold them
rbias_on vdd bias_on 1k
rdrive_on vdd drive_on 1k

* board supplies step in 1 ns, in either order; the board capacitors slow each rise to about 20 ns
vdd_src vdd_s 0 pwl(0 0 {t_dd} 0 {t_dd+1n} {vdd})
vpa_src vpa_s 0 pwl(0 0 {t_pa} 0 {t_pa+1n} {vdd_pa})
xpackage vdd vpa_bond vss vdd_s vpa_s skitra_package
vmpa vpa_bond vdd_pa 0

* static inputs, present before the supplies, referred to the macro's vss
vrp rp_s vss {rp*vdd}
vrn rn_s vss {rn*vdd}
ven en_s vss {enable*vdd}
vtm tm_s vss {trimmode*vdd}
rrp rp_s rfin_p 50
rrn rn_s rfin_n 50
ren en_s en 1k
rtm tm_s tmode 1k

* code 7
vb1 b1 vss {vdd}
rb0 b1 trim0 1k
rb1 b1 trim1 1k
rb2 b1 trim2 1k
rb3 vss trim3 1k

rload rfout rfout_ret 50
vret rfout_ret 0 0
cdet vdet 0 10p
cref vdet_ref 0 10p

.tran 20p 200n 0 20p uic
.control
save i(vmpa) v(xdut.dp) v(xdut.dn) v(vss)
let legal_ma = 0
let worst_peak = 0
foreach order 0 1
  foreach state 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let s = $state
    let b_rp = s - 2*floor(s/2)
    let b_rn = floor(s/2) - 2*floor(s/4)
    let b_en = floor(s/4) - 2*floor(s/8)
    let b_tm = floor(s/8)
    alterparam rp = $&b_rp
    alterparam rn = $&b_rn
    alterparam enable = $&b_en
    alterparam trimmode = $&b_tm
    alterparam pa_first = $order
    reset
    run
    meas tran idle_amp avg i(vmpa) from=180n to=200n
    let idle_ma = 1e3*idle_amp
    let vd = vecmax(v(xdut.dp) - v(vss))
    if vecmax(v(xdut.dn) - v(vss)) > vd
      let vd = vecmax(v(xdut.dn) - v(vss))
    end
    echo "state rp=$&b_rp rn=$&b_rn en=$&b_en tmode=$&b_tm pa_first=$order idle_ma=$&idle_ma vd_peak_v=$&vd"
    let legal = (b_en = 0) | (b_rp + b_rn = 0)
    let mag = abs(idle_ma)
    if legal
      if mag > const.legal_ma
        let const.legal_ma = mag
      end
    end
    if vd > const.worst_peak
      let const.worst_peak = vd
    end
  end
end
echo "idle_legal_ma = $&const.legal_ma"
echo "idle_vd_peak_v = $&const.worst_peak"
.endc
.end
