skitra decap_ac: impedance of one decoupling unit, quasi-static and with the non-quasi-static ac model and gate resistance
.include spice/skitra_decap.spice

* one unit at each supply, vss on ground, each driven by 1 V of ac
xpa pa 0 skitra_decap
xdd dd 0 skitra_decap
vsupply_pa pa 0 dc {vdd_pa} ac 1
vsupply_dd dd 0 dc {vdd} ac 1

* kit poly at the corner and temperature, for the gate electrodes and the damping resistor
xsheet sheet 0 sky130_fd_pr__res_generic_po w=100 l=100
vsheet sheet 0 dc 1

.control
save pa dd xpa.damp xdd.damp vsupply_pa#branch vsupply_dd#branch vsheet#branch

* poly sheet resistance, with temperature taken from the ratio to the resistance parameter, which leaves it out
op
let sheet_ohm = -1/i(vsheet)
let poly_temp = sheet_ohm / @r.xsheet.rsky130_fd_pr__res_generic_po[resistance]
let damp_ohm = poly_temp * @r.xpa.xdamp.rsky130_fd_pr__res_generic_po[resistance]
set poly_sheet = "$&sheet_ohm"
set damp = "$&damp_ohm"
echo "poly_sheet_ohm = $poly_sheet"
echo "damp_ohm = $damp"

* quasi-static, the kit as it is
ac dec 100 10meg 10g
let z_pa = -1/i(vsupply_pa)
let z_dd = -1/i(vsupply_dd)
let i_pa_damped = (1 - v(xpa.damp)) / $damp
let i_dd_damped = (1 - v(xdd.damp)) / $damp
let z_pa_direct = -1/(i(vsupply_pa) + i_pa_damped)
let z_dd_direct = -1/(i(vsupply_dd) + i_dd_damped)
let z_pa_damped = v(xpa.damp) / i_pa_damped
let z_dd_damped = v(xdd.damp) / i_dd_damped
wrdata decap_qs.txt real(z_pa) imag(z_pa) real(z_pa_direct) imag(z_pa_direct) real(z_pa_damped) imag(z_pa_damped)
+ real(z_dd) imag(z_dd) real(z_dd_direct) imag(z_dd_direct) real(z_dd_damped) imag(z_dd_damped)

* non-quasi-static ac model and gate electrode on every instance
* rgatemod adds a node at setup, so the circuit is reloaded before the alters
* gate resistance from rgatemod = 1 rather than a resistor per instance, because the cell is simulated unchanged
* rshg is the kit's poly at the corner, and ngcon = 2 since each finger is contacted at both ends
* altermod needs the bin's own name: l = 2 um lies in bin 3 of nfet_01v8 (2 to 4 um)
reset
shell rm -f nqs_instances.txt
foreach unit xpa xdd
  foreach inst xdirect1 xdirect2 xdirect3 xdirect4 xdamped1 xdamped2 xdamped3
    alter @m.{$unit}.{$inst}.msky130_fd_pr__nfet_01v8[acnqsmod] = 1
    alter @m.{$unit}.{$inst}.msky130_fd_pr__nfet_01v8[rgatemod] = 1
    alter @m.{$unit}.{$inst}.msky130_fd_pr__nfet_01v8[ngcon] = 2
    altermod {$unit}.{$inst}:nshort_model.3 rshg = $poly_sheet
    echo {$unit}.{$inst} >> nqs_instances.txt
  end
end

ac dec 100 10meg 10g
let z_pa = -1/i(vsupply_pa)
let z_dd = -1/i(vsupply_dd)
let i_pa_damped = (1 - v(xpa.damp)) / $damp
let i_dd_damped = (1 - v(xdd.damp)) / $damp
let z_pa_direct = -1/(i(vsupply_pa) + i_pa_damped)
let z_dd_direct = -1/(i(vsupply_dd) + i_dd_damped)
let z_pa_damped = v(xpa.damp) / i_pa_damped
let z_dd_damped = v(xdd.damp) / i_dd_damped
wrdata decap_nqs.txt real(z_pa) imag(z_pa) real(z_pa_direct) imag(z_pa_direct) real(z_pa_damped) imag(z_pa_damped)
+ real(z_dd) imag(z_dd) real(z_dd_direct) imag(z_dd_direct) real(z_dd_damped) imag(z_dd_damped)
.endc
.end
