# Drawn core

Every block of skitra_core is drawn as a cell of its own by a short gdstk script in layout/ (the pull-downs on bias_on and drive_on stand in skitra_core itself and are drawn with the top): the switching pair and the tuning bank in layout/core.py, the pre-driver in predrv.py, the injector in inj.py, the detector in det.py, the bank's bias in bank_bias.py, the decoupling unit in decap.py and the fixed tank MIMs in tank.py. `make layout` writes each to build/gds/{cell}.gds. The cells share layout/draw.py (layers, cut arrays, mirror-image drawing about a cell's vertical axis) and layout/devices.py (a row of fingers of one MOS device with its gate bar, taps, wells, the res_high_po and the MIM). The top that places the cells and draws the wiring between them is not drawn yet, so the wiring between cells is still the estimate of spice/skitra_wires.spice.

Each cell that carries dp and dn is a mirror image about its vertical axis, with the dp half on the left. The lower edge of the pair and the bank faces the pre-driver and the trim pins, and the upper edge faces the transformer ports. vss is the only net that taps the substrate in every cell.

The pair and the bank use the same row of thick-oxide fingers (nfet_g5v0d10v5, l 0.5 µm). Source and drain strips are 0.4 µm wide with one column of contacts, which keeps the drain junction at half the area of 0.8 µm strips. Each source strip carries a met1 strip down to a vss rail over the lower tap, and each drain strip carries a met1 strip up to a drain bus above the upper tap. The gates are joined by a poly bar below the fingers, contacted under every gate to an li bar, which reaches met1 pads placed under the drain strips between the source strips. A dummy finger with gate, source and drain on vss closes each end of a row, and a p+ tap ring surrounds it. The ring has li all round and met1 only on the rail and the sides, so that the drain strips leave over its upper edge. One hvi region covers each cell, and hvntm covers each diffusion row by 0.185 µm.

The other blocks use the finger row of layout/devices.py: 0.29 µm strips for the 1.8 V devices (0.4 µm for thick oxide), li and a 0.26 µm met1 strip on every strip, and the gates joined by a contacted poly bar on one side. A device of the schematic is drawn with its finger width w/nf and its nf fingers, which LVS merges back into one device.

![skitra_pair](layout_pair.png)

![skitra_bank](layout_bank.png)

The pictures are drawn from the GDS by layout/plot.py (`make layout-plots`). Contacts, vias and implants are left out.

## skitra_pair

The cell is 184.8 × 23.4 µm. One diffusion row holds both switches. From the axis outwards each side has 100 fingers of 10 µm, the two switches sharing the source strip on the axis, and a dummy finger at the outer end.

| port | metal | drawn as |
|---|---|---|
| dp, dn | met4 | drain bus 4 µm high on met1 to met4, over each switch's 50 drain strips |
| gp, gn | met3 | 2 µm bus below the vss rail, joined by six 2 µm straps to a bus over the gate pads |
| vss | met1 | 4 µm rail on met1 and met2 across the whole cell, over the lower tap |

The metal is sized to 1 mA/µm of average current on met1 and met2. The drain supply delivers about 25 mA on average, so each switch conducts 12.5 mA on average and about 80 mA at its peak. A drain strip carries one fiftieth of that, 0.25 mA on average (0.7 mA/µm in 0.36 µm of met1) and 1.6 mA at the peak. With the level above joined to the middle of each drain bus, each half of a bus carries at most 6.25 mA on average, at most 0.6 mA/µm in any of its four layers when they share it by sheet resistance. The vss rail carries the same current in 8 µm of met1 and met2, 0.8 mA/µm with the level above joined at its middle and ends. The gate straps carry the gate charge current, about 12 mA on average in magnitude a gate at 1.8 GHz, about 1 mA/µm in each of the six straps.

## skitra_bank

The cell is 151.6 × 62.2 µm. The lower row holds bits 0, 1 and 2 from the axis outwards (10, 20 and 40 fingers of 11 µm a side) and the upper row holds bit 3 (80 fingers a side). Each bit's MIM units (6.3 × 6.3 µm capm, one unit for bit 0, two, four and eight for bits 1 to 3) stand in a line on one met3 bottom plate above the bit's switch, so the switch's drain bus on met1 and met2 feeds the plate through via2 rows 0.3 µm below the capm. The top plates are on met4, joined by a met4 bus along the top of the cell with straps down to the lower row's plates. No unit exceeds 30 µm a side, other met3 keeps 1.34 µm from every capm, and the plates of different bits are at least 2.3 µm apart.

| port | metal | drawn as |
|---|---|---|
| dp, dn | met4 | top-plate bus, 4 µm high |
| swp0 to swp3, swn0 to swn3 | met3 | each bit's bottom plate, which is its switch's drain |
| trim0 to trim3 | met2 | nested lines below the lower row, trim3 outermost and fed by straps down both sides from the upper row's gate bus |
| vss | met1 | lower row's rail, joined by straps up both sides to the upper row's ring |

The bits' bias resistors and inverters stand in skitra_bank_bias, a cell of their own. They carry only DC and use 1.8 V devices and poly resistors, so the drawn bank stays one thick-oxide region of switches and MIMs with no nwell near the 5 V diffusion, and its switch nodes become ports.

## skitra_predrv

![skitra_predrv](layout_predrv.png)

The cell is 184.8 × 54.0 µm, as wide as the pair, and sits directly below it. The two chains are mirror images about the axis, the gp chain on the left. From the bottom up the cell holds a vss rail (3 µm), a vdd rail (4 µm), the logic row (gate NANDs, stages 1 and 2, the tap NANDs and tap inverters, each pfet under its nfet with their gate bars joined), a 7 µm vss rail, the last stage's nfet (150 µm in 30 fingers of 5 µm), its input bus, the last stage's pfet (560 µm in 112 fingers of 5 µm at l 0.18) and a 7 µm vdd rail along the top. Each last stage is centred 50 µm from the axis under its half of the pair's gate bus. The mode decode and the en and tmode pull-downs (ten 10 µm pieces of res_high_po in series) sit on the axis. The gp and gn pull-downs (five 10.8 µm pieces in series) stand just inboard of the last stages. The supply rails are tied at each side by met2 (vss) and met3 (vdd) straps, and the vdd decoupling is to join the rails at the cell's sides.

| port | metal | edge | drawn as |
|---|---|---|---|
| gp, gn | met3 | top | 40 µm wide, x 26 to 66 µm from the axis, under the pair's gate buses |
| ip, in | met4 | top | 0.7 µm at the outer ends, x −90.9 and +90.9 |
| trim | met4 | top | 0.7 µm beside ip, x −91.7 |
| rfin_p, rfin_n | met3 | bottom | 0.5 µm at x −31.3 and +31.3 |
| en, tmode, drive_on | met3 | bottom | 0.5 µm at x −1.675, +1.675 and 0 |
| vdd | met1 | left and right | top rail (y 47 to 54) and lower rail (y 3.6 to 7.6) |
| vss | met1 | left and right | middle rail (y 24.8 to 31.8) and bottom rail (y 0 to 3) |

Each last stage draws about 9.2 mA on average at ff cold (8.2 mA at tt) and about 86 mA at its peak. The densities below are averages at ff cold, estimated from the stage currents of scratch runs of the predrv bench on the schematic (not kept), scaled by the drawn load.

| path | width | density |
|---|---|---|
| top vdd rail under the gp exit, met1 only | 7 µm | 1.05 mA/µm |
| top vdd rail outboard of the exit | 14 µm | 0.66 mA/µm |
| middle vss rail near the edge, all returns (14.8 mA) | 14 µm of met1 and met2 | 1.06 mA/µm |
| last stage's pfet and nfet source strips | 0.26 µm met1 (nfet with a met2 strap) | 0.63 and 0.97 mA/µm |
| gp neck at the nfet, gp exit | 13.5 µm, 40 µm of met3 | 0.68, 0.23 mA/µm |
| stage 2 nfet sources and drains | 0.26 µm met1 | 1.3 and 1.6 mA/µm |

Stage 2's nfet strips run above the 1 mA/µm guide, which its ten 6 µm fingers set. The rail under the gp exit is met1 alone, because gp's met3 over the rail's met2 added 35 fF to gp in the first drawing.

## skitra_inj

![skitra_inj](layout_inj.png)

The cell is 56.6 × 33.4 µm and sits on the macro's axis on the drain buses. The steering pair (60 µm each in 12 fingers, thick oxide) is at the top, xsp on the left and xsn its mirror image, under one hvi with a p tap at each outer end. Below it one row of 66 fingers of 10 µm at l 0.5 holds the tail and the reference diode: the diode's three drain strips are the ones nearest the axis and the tail's 60 fingers lie on both sides, so the 10 to 1 ratio is a count of equal fingers in one row with one gate bar. The finger counts are constants of layout/inj.py. The reference switch, the 3.2 kΩ resistor (res_high_po 1.41 µm wide), the trim inverter and the clamp sit below the row on the left.

| port | metal | edge | drawn as |
|---|---|---|---|
| dp, dn | met4 | top | bus on met1 to met4, x 1.42 to 10.78 µm from the axis each side |
| ip, in | met3 | bottom | 0.7 µm lines at x −11.0 and +11.0 |
| trim | met2 | bottom | on the axis |
| vdd | met1 | left | n tap rail |
| vss | met1 | across, and at both sides | tap rail, 1.5 µm columns at the sides and a 4.2 µm met2 band |

The tail carries 2.74 mA at tt and 3.78 mA at ff cold (injector bench on Magic's extraction, CI on commit b149f21, doc/runs/ci_core.txt): 0.82 mA/µm in its 4.6 µm met2 band, about 0.84 mA/µm in the three 1.5 µm straps up to the steering sources and 0.88 mA/µm on average in the steering drain strips (1.75 mA/µm while a side conducts).

## skitra_det

![skitra_det](layout_det.png)

The cell is 111.3 × 36.4 µm and sits at the macro's upper right corner, near rfout. The detector path and its replica are the same drawing placed 40 µm apart in the same orientation, so each device of the path has its counterpart at the same place in the replica: the input divider (cin and cdiv), the feed switch and resistor, the diode, the hold MIM, the bleed, the hold-off device, the follower, the output pull-down and the tail. The thick-oxide devices (bleeds, hold-offs, tails and the bias diode) share one band at the bottom in two mirrored rows on their own taps, the 1.8 V devices a row above it, and the MIMs a band at the top. The bias diode stands in the lower row 1.2 µm from the path's bleed with the same 4 µm fingers at l 1, and the bias resistor (four 9.25 µm pieces in series), its switch, the inverter and the 0.45 pF bias MIM sit at the left. The sense nodes are the top plates of cin and cdiv in both groups, joined by identical met4 straps, so sense and sense_ref differ only where cin's bottom plate meets rfout and cinref's meets vss. Thick-oxide diffusion is at least 3.4 µm from every 1.8 V nwell.

| port | metal | edge | drawn as |
|---|---|---|---|
| rfout | met4 | top | 2.5 µm at x 38.0 to 40.5 |
| vdet, vdet_ref | met3 | right | at y 22.65 and 21.2 |
| bias_on | met2 | bottom | at x 13.3 |
| vdd | met1 | left | 1 µm column |
| vss | met1 | bottom and left | 0.7 µm rail across the cell and a 1 µm column |

The detector draws 0.44 mA at tt (detector bench on Magic's extraction, CI on commit b149f21, doc/runs/ci_core.txt). vdd reaches the paths on 0.8 µm of met2 and met3 (0.53 mA/µm), and the vss rail carries at most 0.63 mA/µm.

## skitra_bank_bias

![skitra_bank_bias](layout_bank_bias.png)

The cell is 136.7 × 5.3 µm and sits below the bank. It is a mirror image about the axis: the four bit inverters stand in a row across the axis (bits 3 to 0 from left to right), and each bit's two 50 µm resistors lie as straight horizontal pieces, swp on the left and swn at the mirrored place on the right, bit 0 in the top row. Each inverter output crosses on its own met3 row to the resistors' inner heads, and each outer head rises on met3 to the top edge. Only leakage flows here.

| port | metal | edge | drawn as |
|---|---|---|---|
| trim0 to trim3 | met2 | bottom | at x 2.235, 0.035, −2.165, −4.365 |
| swp0 to swp3 | met3 | top, left | at x −59.28, −61.88, −64.48, −67.08 |
| swn0 to swn3 | met3 | top, right | mirrored |
| vdd | met1 | top | 0.5 µm rail |
| vss | met1 | bottom | 0.5 µm rail over a tap |

## skitra_decap

![skitra_decap](layout_decap.png)

The cell is 185.5 × 128.7 µm, one decoupling unit, which the top places three times on vdd and three times on vdd_pa. It holds seven rows of 67 fingers of 15 × 2 µm (nfet_01v8, the design review's M1 geometry) with 0.5 µm strips, every finger fed from both ends, and a p tap row between rows to keep every n diffusion within 15 µm of a tap. Four rows connect to the supply directly and three through the damper, a res_generic_po 8 µm wide and 1 µm long beside the left supply column. Over the whole tile stands a MIM of 30 units of 27.15 × 23.565 µm (38 pF), its bottom plate on vss and its top plate on the supply, so that no MIM exceeds the 30 µm side of the kit's generator. The supply leaves on columns 5 µm wide at the left and right edges on met1 to met4, and vss on 3 µm rails along the top and bottom edges, so tiles abut side by side (the supply columns join) and stacked (the rails join).

| port | metal | edge | drawn as |
|---|---|---|---|
| supply | met1 to met4 | left and right | 5 µm columns, full height |
| vss | met1, met2 | top and bottom | 3 µm rails over a p tap, and the met3 plate |

A unit carries about 2 mA on average and about 40 mA at its peak at 3.6 GHz, by hand: under 0.1 mA/µm on average and about 1 mA/µm at the peak in the supply bands (37.1 µm of met2 for the direct rows, 27.5 µm for the damped rows, 50.4 µm for vss), and 0.5 to 1 mA/µm at the peak in each column over its four metals. The series resistance of the metal and contacts is about 0.1 to 0.15 Ω by hand; the extraction holds capacitance only.

## skitra_tank

![skitra_tank](layout_tank.png)

The cell is 19.7 × 12.3 µm and holds the two fixed tank MIMs (8.52 µm capm each) as mirror images on one met3 plate on vss. Their top plates leave on met4 at the top edge toward the drain buses.

| port | metal | edge | drawn as |
|---|---|---|---|
| dp, dn | met4 | top | top plates, x 1.2 to 9.32 µm from the axis |
| vss | met1 | bottom | rail over a p tap, the plate tied down through met2 |

## Checks

Each drawn cell passes DRC (the kit's KLayout deck on one thread and Magic's full rules) and LVS (Magic and netgen) in signoff/core.toml, which is of kind analog, and has at least one row of its own there at every corner. Its benches simulate Magic's extraction of every drawn cell, finger by finger. The rows below come from `signoff run signoff/core.toml` in CI on commit b149f21 (doc/runs/ci_core.txt), worst over tt, ss hot, ss cold and ff cold.

| cell | area (µm²) | row | bench | limit | worst | corner |
|---|---|---|---|---|---|---|
| skitra_pair | 4,324 | pair_vd_peak | trim | at most 5 V | 4.29 V | ff cold |
| skitra_bank | 9,430 | bank_fres_error | trim | at most 3 % | 0.69 % | ss cold |
| skitra_predrv | 9,978 | predrv_crossing | predrv | at least 1.1 V | 1.385 V | ss hot |
| | | predrv_edges | predrv | at most 70 ps | 59.4 ps | ss hot |
| | | predrv_skew | predrv | at most 2 ps | 0.00001 ps | every corner |
| skitra_inj | 1,890 | inj_tail | injector | at least 1.5 mA | 1.89 mA | ss hot |
| skitra_det | 4,051 | det_rise | detector | at least 0.3 V | 0.373 V | ss hot |
| | | det_gate_source, det_gate_drain, det_drain_source | detector | at most 1.8 V | 1.14, 1.29, 1.50 V | |
| skitra_bank_bias | 722 | bias_off_node | bankbias | at least 1.45 V | 1.620 V | ss hot |
| | | bias_on_node | bankbias | at most 0.05 V | 2 nV | ss hot |
| skitra_decap | 23,870 | decap_unit | decap | at least 140 pF | 153.6 pF | ff cold |
| skitra_tank | 241 | tank_reach_high | tank | at least 1.8 GHz at code 2 | 1.833 GHz | ss hot |
| | | tank_reach_low | tank | at most 1.8 GHz at code 13 | 1.774 GHz | ff cold |

A deck in an analog configuration holds every drawn cell from Magic's extraction, whatever the bench names, so the whole-driver decks (driver, trimmode, wake, pd) run only in signoff/skitra.toml, on the merged extraction. The trim bench of signoff/core.toml is a command, which takes only the cells it names: the pair and the bank from Magic's extraction, every other block from its schematic. The injector's trim-mode reading is therefore judged there (row trim_reading) and not on the injector alone. The six decoupling units add about 84,000 µm² of MOS gate to the macro, and with 143,000 µm² of tiles they alone exceed the 0.12 mm² area target of the top.

The planted fault tests/faults/bank_bit2_units.patch draws bit 2 with two units a half instead of four. LVS catches it as a size mismatch of the merged MIMs on swp2 and swn2 (79.4 µm² drawn against 158.8 µm²). tests/faults/injector_ratio.patch draws and types the injector's tail with 6 fingers instead of 60, so LVS matches and row trim_reading of signoff/skitra.toml must catch it.

## Extracted wiring

The wiring capacitance of the drawn cells, extracted by `signoff extract signoff/core.toml` on commit b149f21, is listed by net, summed over every capacitor on the net, and for the pair and the bank by net pair for one half. The other half is equal.

| cell | net | capacitance |
|---|---|---|
| skitra_predrv | gp, gn | 180 fF each (120 to vdd, 34 to vss, 25 to the last stage's input) |
| skitra_predrv | stage3_p, stage3_n | 125 fF each |
| skitra_predrv | stage2_p, stage2_n | 31 fF each |
| skitra_predrv | ip, in; trim | 18.5 fF each; 42.5 fF |
| skitra_inj | tail; bias | 146 fF; 88 fF |
| skitra_inj | dp, dn; ip, in | 14.3 fF each; 14.2 fF each |
| skitra_det | sense, sense_ref | 15.9, 16.2 fF (sense 7.1 fF of it to rfout) |
| skitra_det | hold, hold_ref | 18.8, 18.9 fF |
| skitra_det | bias | 149 fF |
| skitra_det | vdet, vdet_ref | 78, 72 fF |
| skitra_bank_bias | swp0 to swp3, swn0 to swn3 | 1.0 to 1.3 fF each |
| skitra_decap | supply; damp | 4.1 pF; 1.6 pF |
| skitra_tank | dp, dn | 8.1 fF each |
| skitra_pair | dp, vss | 133 fF |
| skitra_pair | dp, gp | 45 fF |
| skitra_pair | gp, vss | 110 fF |
| skitra_bank | dp, vss | 13 fF |
| skitra_bank | dp, swp0 to swp3 | 4, 8, 17, 41 fF |
| skitra_bank | swp0 to swp3, vss | 14, 28, 57, 112 fF |
| skitra_bank | swp0 to swp3, trim0 to trim3 | 5, 9, 19, 37 fF |

Most of the pair's drain capacitance, and of the pre-driver's gp and gn, is the sideways coupling between neighbouring drain and source strips and the fringe onto the gate fingers. It grows with the total width, not with the finger count. The schematic's estimate of 10 fF a gate for the pre-driver's wiring held only the route to the pair, so the drawn pre-driver's edges are 4.5 to 10 % slower than the schematic's (scratch runs of the predrv bench at every corner on the uncommitted tree of this revision, not kept). The detector's attack at ss hot rises from 4.35 to 4.98 ns, mostly from the 18.8 fF on hold (the follower's gate bar, the diode's strips and the hold MIM's fringe).

## Extracted against schematic

The whole driver simulates the extracted netlists of both cells (their layout and extracted keys in signoff/skitra.toml, see Merged extraction), with the routes outside the core as estimated loads in spice/skitra_wires.spice. The schematic column is the same driver with the core's wiring as estimated loads instead (spice/skitra_wires.spice before the layout keys were set). Both are at tt, code 7, from `signoff sim signoff/skitra.toml driver --corner tt --samples 0 --at code=7` and `signoff sim signoff/skitra.toml tank --corner tt --at code=7` on commit 96fd590, before the unit MIM and the fixed MIM were resized (doc/design_failures.rst). With the cells as drawn today, and before the package and the macro's decoupling entered the benches, the extracted driver gave 11.87 dBm, 51.7 %, −32.6 dBc and 3.69 V at tt and code 7, with the zero-phase resonance at 1.8003 GHz and the common-mode resonance at 3.36 GHz (`make driver-codes`, `make tank-reach`, commit 7808afa). With the package it gave 11.92 dBm, 51.6 %, −38.2 dBc and 3.64 V there, with the resonances at 1.8003 and 3.37 GHz (CI on commit 6237e7e, before the other blocks were drawn). With every block drawn it gives 11.95 dBm, 49.9 %, −37.0 dBc and 3.71 V, with the resonances at 1.7908 and 3.35 GHz (CI on commit b149f21, doc/runs/ci_skitra.txt). No schematic column was rerun on the cells as drawn today.

| figure | schematic | extracted core |
|---|---|---|
| output power | 11.91 dBm | 11.93 dBm |
| drain efficiency | 52.5 % | 53.4 % |
| third harmonic at the load | −32.1 dBc | −32.3 dBc |
| peak drain voltage, whole run | 3.74 V | 3.74 V |
| zero-phase resonance | 1.7995 GHz | 1.7984 GHz |
| common-mode resonance | 3.52 GHz | 3.52 GHz |
| driver bench run time | 6 s | 40 s |

The extracted pair and bank hold every finger as its own device, which makes the driver bench about seven times slower.

## Merged extraction

The whole-driver benches of signoff/skitra.toml simulate every drawn cell from a second netlist in which parallel devices are merged. layout/extract.py runs after the drawing (`make layout`): it has signoff extract each cell against signoff/core.toml, which matches the layout to its schematic and writes a flat netlist with the schematic's port order and net names, and it merges that netlist into build/extracted_merged/{cell}.spice. The `extracted` key of each cell points to that file, and signoff accepts it because it matches the schematic and holds Magic's full wiring capacitance. signoff/core.toml keeps Magic's finger-by-finger extraction for its checks.

Devices of one model, width and length on the same nets become one device with m equal to their count, the source and drain of a finger turned round being exchanged first. The merged device carries the fingers' mean junction areas and perimeters, so the total junction is the drawn one, and the kit's mult at the same count, because an instance with m takes a single mismatch draw and mult sets its sigma to the area of the whole device. Parallel MIM units merge the same way. The joints between the straight pieces of a resistor are the only nets that the schematic may lack; they are renamed joint0, joint1 and so on, and any other net that the schematic lacks stops the build. Until this revision the merge was Magic's own (`ext2spice merge conservative`), which names an unlabelled inner net after its position, so a cell with inner nets such as the pre-driver's could not be named as its schematic (doc/design_failures.rst).

| cell | devices, finger by finger | devices, merged | wiring capacitance |
|---|---|---|---|
| skitra_pair | 202 | 3 (two switches, the dummies) | 577 fF |
| skitra_bank | 334 | 17 (eight switches, the dummies, eight MIM groups) | 1048 fF |
| skitra_predrv | 472 | 80 (50 devices, 30 resistor pieces) | 1173 fF |
| skitra_inj | 98 | 9 | 248 fF |
| skitra_det | 209 | 32 | 400 fF |
| skitra_bank_bias | 16 | 16 | 47 fF |
| skitra_decap | 500 | 4 (direct, damped, damper, MIM) | 5731 fF |
| skitra_tank | 2 | 2 | 16 fF |

The wall time of the whole-driver decks at ss hot, one run at a time on every drawn cell merged, is 44.2 s for the driver deck at code 7 and 55.2 s for the wake deck (`make deck-times`, commit b149f21, doc/runs/deck_times.txt). Finger by finger, with every block drawn, the driver deck alone ran past 15 minutes and was stopped (a run of the same target before it was cut to the merged runs, not kept). Before the other blocks were drawn, with the pair and the bank alone extracted and two decoupling units a supply, the driver deck took 67.4 s finger by finger and 17.7 s merged, and the wake deck 169.3 s and 36.1 s, with the same figures (commit 69f8efa with uncommitted changes, not kept in doc/runs/).
