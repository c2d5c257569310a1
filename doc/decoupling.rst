Decoupling
==========

skitra_core holds three decoupling units (spice/skitra_decap.spice) from vdd to vss and three from vdd_pa to vss, with 20 pF of MIM beside them on vdd_pa. A unit is thin-oxide MOS capacitance: nfet_01v8 with its gate on the supply and its source, drain and body on vss. Its fingers are 2 µm long and 15 µm wide, and the fingers are grouped into instances of 1005 µm total width (67 fingers), because the kit's model bins end at a total width of 1.01 mm. Each instance gives about 16 pF.

.. list-table::
   :header-rows: 1

   * - share
     - instances
     - capacitance
     - in series
   * - direct
     - xdirect1 to xdirect4
     - about 64 pF
     - none
   * - damped
     - xdamped1 to xdamped3
     - about 48 pF
     - res_generic_po, 8 squares wide, 6 Ω nominal (7.4 Ω at ss hot)

The bond loop (about 0.75 nH with the vss bonds) rings with the decoupling below 1 GHz. The damped share puts a drawn resistor of about the loop's characteristic impedance across that ring, so the ring is damped by a resistor that the schematic and the layout both hold, not by the channel resistance, which the kit's models do not simulate. At the carrier and its harmonics the damped share stands behind its resistor and carries a small part of the current, so the direct share sets the impedance there.

Series resistance
-----------------

The kit's MOS models are quasi-static with no gate resistance, and extraction is capacitance only, so every bench of the driver sees the unit as an ideal capacitor. The decap_ac bench (benches/decap_ac.sp) measures the resistance that this leaves out. It drives one unit at vdd_pa and one at vdd with 1 V of AC on their DC bias, sweeps from 10 MHz to 10 GHz with the kit's models as they are, and sweeps again with every MOS instance of both units switched to BSIM4's non-quasi-static AC model (acnqsmod = 1) and given a gate electrode (rgatemod = 1, ngcon = 2 for fingers contacted at both ends, rshg equal to the kit's poly sheet resistance at the corner, 58.7 Ω/sq at ss hot and 48.1 Ω/sq at tt). The unit's cell is simulated unchanged. The bench fails when an instance of the cell was not switched, or when the second sweep adds no resistance. The direct and damped shares are told apart from the voltage on the damping resistor.

At ss hot with the gate at vdd_pa, the direct share gains 0.471 Ω at 3.6 GHz, which is 1.88 Ω an instance. BSIM4's electrode formula gives 0.54 Ω of that to the poly gate (58.7 Ω/sq × 15 µm / (12 × 2 µm × 67 fingers)). The remaining 1.34 Ω is the channel, which matches R□·L²/(12·area) with R□ of about 8 kΩ. Both parts are flat with frequency up to 3.6 GHz.

The figures below are from `make decap-ac` on commit 37114f1 (doc/runs/decap_ac.txt), skitra_decap from its schematic at git blob 40e9e49 and skitra_core at blob f4fed12, at ss hot (ss, 85 °C, res and cap high, vdd 1.62 V, vdd_pa 1.14 V). R and C are the equivalent series resistance and capacitance, and R is the real part of the impedance. A supply's three units are computed as one unit's impedance divided by three.

.. list-table::
   :header-rows: 1

   * - gate at
     - part
     - frequency
     - \|Z\| quasi-static
     - \|Z\| non-quasi-static
     - R quasi-static
     - R non-quasi-static
     - C quasi-static
     - C non-quasi-static
   * - vdd_pa
     - unit
     - 1.8 GHz
     - 1.338 Ω
     - 1.357 Ω
     - 0.234 Ω
     - 0.607 Ω
     - 67.1 pF
     - 72.9 pF
   * - vdd_pa
     - unit
     - 3.6 GHz
     - 0.698 Ω
     - 0.803 Ω
     - 0.072 Ω
     - 0.495 Ω
     - 63.6 pF
     - 70.0 pF
   * - vdd_pa
     - three units
     - 1.8 GHz
     - 0.446 Ω
     - 0.452 Ω
     - 0.078 Ω
     - 0.202 Ω
     - 201 pF
     - 219 pF
   * - vdd_pa
     - three units
     - 3.6 GHz
     - 0.233 Ω
     - 0.268 Ω
     - 0.024 Ω
     - 0.165 Ω
     - 191 pF
     - 210 pF
   * - vdd
     - unit
     - 1.8 GHz
     - 1.310 Ω
     - 1.310 Ω
     - 0.225 Ω
     - 0.500 Ω
     - 68.5 pF
     - 73.0 pF
   * - vdd
     - unit
     - 3.6 GHz
     - 0.682 Ω
     - 0.737 Ω
     - 0.069 Ω
     - 0.381 Ω
     - 65.1 pF
     - 70.1 pF
   * - vdd
     - three units
     - 1.8 GHz
     - 0.437 Ω
     - 0.437 Ω
     - 0.075 Ω
     - 0.167 Ω
     - 206 pF
     - 219 pF
   * - vdd
     - three units
     - 3.6 GHz
     - 0.227 Ω
     - 0.246 Ω
     - 0.023 Ω
     - 0.127 Ω
     - 195 pF
     - 210 pF

The quasi-static resistance is the damped share seen through its resistor. The series capacitance rises in the second sweep with no capacitance added, because it is the series equivalent of the direct share, now with its resistance, in parallel with the damped share. At tt (same run) the unit at vdd_pa has 0.390 Ω at 3.6 GHz, and three units 0.130 Ω.

A unit alone does not meet 0.2 Ω at 3.6 GHz, since it reaches 0.495 Ω at ss hot with the gate at vdd_pa. The three units of a supply reach 0.165 Ω. For the same area, the channel's part scales with the square of the finger length and the gate's part with the square of the finger width, so fingers 1 µm long and 10 µm wide bring the direct share from 0.471 to about 0.14 Ω and the unit to about 0.20 Ω at ss hot. This estimate is scaled from the recorded figures. Such fingers fall in the next model bin (1 to 2 µm), and the source and drain strips take a larger share of the area.

Driver with the series resistance
---------------------------------

benches/skitra_decap_esr.spice is the unit with the resistance of the second sweep added as kit resistors (res_generic_po), 0.471 Ω in series with the direct share and 0.627 Ω with the damped share's capacitors. Both values are the ss hot figures with the gate at vdd_pa, and serve the vdd units as well, where they exceed that supply's own 0.342 and 0.457 Ω. The resistors are sized on the poly at ss hot, so they fall toward tt with the poly as the channel does (0.386 Ω against the channel's 0.347 Ω at tt in the direct share). benches/records.toml gives skitra_decap this schematic when run with ``-D decap=benches/skitra_decap_esr.spice``, and a test keeps its devices equal to those of spice/skitra_decap.spice.

The figures below are from `make decap-esr` on commit 37114f1 (doc/runs/decap_esr.txt), the driver bench with the package, the pair and bank from their extracted layout and every other block, the decoupling included, from its schematic. The quasi-static column uses signoff/skitra.toml.

.. list-table::
   :header-rows: 1

   * - corner, code
     - figure
     - quasi-static
     - with series resistance
   * - tt, 7
     - output power
     - 11.92 dBm
     - 11.91 dBm
   * - tt, 7
     - second harmonic
     - −75.5 dBc
     - −77.0 dBc
   * - tt, 7
     - third harmonic
     - −38.2 dBc
     - −37.4 dBc
   * - tt, 7
     - vdd excursion
     - 57.0 mV
     - 56.1 mV
   * - tt, 7
     - vdd_pa excursion
     - 68.6 mV
     - 68.4 mV
   * - ss hot, 7
     - output power
     - 10.78 dBm
     - 10.77 dBm
   * - ss hot, 7
     - second harmonic
     - −70.7 dBc
     - −70.4 dBc
   * - ss hot, 7
     - third harmonic
     - −25.8 dBc
     - −25.8 dBc
   * - ss hot, 7
     - vdd excursion
     - 47.2 mV
     - 45.9 mV
   * - ss hot, 7
     - vdd_pa excursion
     - 57.6 mV
     - 56.5 mV
   * - ss hot, 3
     - output power
     - 11.05 dBm
     - 11.04 dBm
   * - ss hot, 3
     - second harmonic
     - −70.6 dBc
     - −70.8 dBc
   * - ss hot, 3
     - third harmonic
     - −35.1 dBc
     - −34.9 dBc
   * - ss hot, 3
     - vdd excursion
     - 47.2 mV
     - 46.0 mV
   * - ss hot, 3
     - vdd_pa excursion
     - 55.6 mV
     - 54.8 mV

With three units a supply, the series resistance moves the second harmonic by at most 1.4 dB and the output power by 0.01 dB, and the added loss lowers both excursions by about 1 mV. The rows on the second harmonic (at most −40 dBc) and on the excursions (90 and 120 mV) keep their margins.

Driver without decoupling
-------------------------

benches/skitra_decap_none.spice stands in for the unit with its capacitors removed (one 1 MΩ poly resistor keeps the cell from being empty), and leaves the 20 pF of MIM on vdd_pa. With the secondary returned on rfout_ret, the load current does not cross the macro's vss bonds, so the second harmonic at the load stays low even then, while the supplies at the macro swing by hundreds of millivolts.

The figures below are from `make decap-removed` on commit d3c2828 (doc/runs/decap_removed.txt), driver bench at code 7 with the package, pair and bank extracted, every other block from its schematic.

.. list-table::
   :header-rows: 1

   * - corner
     - output power
     - second harmonic
     - third harmonic
     - vdd excursion
     - vdd_pa excursion
   * - tt
     - 11.77 dBm
     - −62.3 dBc
     - −28.0 dBc
     - 572 mV
     - 400 mV
   * - ss hot
     - 10.92 dBm
     - −56.4 dBc
     - −34.0 dBc
     - 343 mV
     - 251 mV

With the decoupling in place the same runs give −75.5 dBc and 57.0 mV on vdd at tt (see above), so the decoupling holds the rails, and the secondary's own return holds the second harmonic.
