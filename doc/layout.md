# Drawn core

The switching pair (skitra_pair) and the tuning bank (skitra_bank) are drawn by layout/core.py with gdstk into build/gds/{cell}.gds (`make layout`). Every shape is drawn in distance from the cell's vertical centre axis and placed on both sides, so each cell is an exact mirror image about that axis, with the dp half on the left and the dn half on the right. The lower edge of each cell faces the pre-driver and the trim pins, and the upper edge faces the transformer ports. The transformer, injector, detector, pre-driver and the bank's bias cell stay schematic.

Both cells use the same row of thick-oxide fingers (nfet_g5v0d10v5, l 0.5 µm). Source and drain strips are 0.4 µm wide with one column of contacts, which keeps the drain junction at half the area of 0.8 µm strips. Each source strip carries a met1 strip down to a vss rail over the lower tap, and each drain strip carries a met1 strip up to a drain bus above the upper tap. The gates are joined by a poly bar below the fingers, contacted under every gate to an li bar, which reaches met1 pads placed under the drain strips between the source strips. A dummy finger with gate, source and drain on vss closes each end of a row, and a p+ tap ring surrounds it. The ring has li all round and met1 only on the rail and the sides, so that the drain strips leave over its upper edge. One hvi region covers each cell, hvntm covers each diffusion row by 0.185 µm, and vss is the only net that taps the substrate.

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

The bits' bias resistors and inverters stand in skitra_bank_bias, a schematic cell of their own. They carry only DC and use 1.8 V devices and poly resistors, so the drawn bank stays one thick-oxide region of switches and MIMs with no nwell near the 5 V diffusion, and its switch nodes become ports.

## Checks

| check | skitra_pair | skitra_bank | run |
|---|---|---|---|
| KLayout deck, one thread | clean | clean | `signoff run signoff/core.toml --only drc,lvs` |
| Magic, full rules | clean | clean | same |
| LVS (Magic and netgen) | match | match | same |
| wiring capacitance | 577 fF | 1048 fF | `signoff extract signoff/core.toml` |

The planted fault tests/faults/bank_bit2_units.patch draws bit 2 with two units a half instead of four. LVS catches it as a size mismatch of the merged MIMs on swp2 and swn2 (79.4 µm² drawn against 158.8 µm²).

## Extracted wiring

The wiring capacitance of the drawn cells, from `signoff extract signoff/core.toml`, is listed by net pair for one half. The other half is equal.

| cell | nets | capacitance |
|---|---|---|
| skitra_pair | dp, vss | 133 fF |
| skitra_pair | dp, gp | 45 fF |
| skitra_pair | gp, vss | 110 fF |
| skitra_bank | dp, vss | 13 fF |
| skitra_bank | dp, swp0 to swp3 | 4, 8, 17, 41 fF |
| skitra_bank | swp0 to swp3, vss | 14, 28, 57, 112 fF |
| skitra_bank | swp0 to swp3, trim0 to trim3 | 5, 9, 19, 37 fF |

Most of the pair's drain capacitance is the sideways coupling between neighbouring drain and source strips and the fringe of the drain strips onto the gate fingers. It grows with the total width, not with the finger count.

## Extracted against schematic

The whole driver simulates the extracted netlists of both cells (their layout and extracted keys in signoff/skitra.toml, see Merged extraction), with the routes outside the core as estimated loads in spice/skitra_wires.spice. The schematic column is the same driver with the core's wiring as estimated loads instead (spice/skitra_wires.spice before the layout keys were set). Both are at tt, code 7, from `signoff sim signoff/skitra.toml driver --corner tt --samples 0 --at code=7` and `signoff sim signoff/skitra.toml tank --corner tt --at code=7` on commit 96fd590, before the unit MIM and the fixed MIM were resized (doc/design_failures.rst). With the cells as drawn today, and before the package and the macro's decoupling entered the benches, the extracted driver gave 11.87 dBm, 51.7 %, −32.6 dBc and 3.69 V at tt and code 7, with the zero-phase resonance at 1.8003 GHz and the common-mode resonance at 3.36 GHz (`make driver-codes`, `make tank-reach`, commit 7808afa). With the package it gives 11.92 dBm, 51.6 %, −38.2 dBc and 3.64 V there, with the resonances at 1.8003 and 3.37 GHz (CI on commit 6237e7e, doc/runs/ci_skitra.txt). No schematic column was rerun on the cells as drawn today.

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

The whole-driver benches of signoff/skitra.toml simulate the pair and the bank from a second extraction, in which Magic merges parallel devices. layout/extract.py runs it on build/gds/{cell}.gds after layout/core.py (`make layout`), with capacitance only as in signoff's own extraction and with `ext2spice merge conservative`, and writes build/extracted_merged/{cell}.spice with the schematic's port order and net names. The `extracted` key of each cell points to that file, and signoff accepts it because it matches the schematic and holds Magic's full wiring capacitance. signoff/core.toml keeps Magic's finger-by-finger extraction for its checks.

Fingers of equal width and length on the same nets become one device with m equal to their count. Each merged device also carries the kit's mult at the same count, because an instance with m takes a single mismatch draw and mult sets its sigma to the area of the whole device. The MIM units stay separate. Aggressive merging gives the same devices, and the coupling capacitance of every net pair is Magic's own.

| cell | devices, finger by finger | devices, merged | wiring capacitance |
|---|---|---|---|
| skitra_pair | 202 | 3 (two switches, the dummies) | 577 fF |
| skitra_bank | 334 | 39 (eight switches, the dummies, 30 MIM units) | 1048 fF |

The wall time of the decks at ss hot, one run at a time, is given below from `make deck-times` (doc/runs/deck_times.txt, commit 69f8efa with uncommitted changes to the benches and the circuit, the package in place and two decoupling units a supply, schematic with the pair and bank extracted). The finger-by-finger runs use signoff/skitra.toml without its `extracted` keys. The driver's figures agree to every printed digit at ss hot, code 7 (and at tt in a scratch run of the same tree, not kept), and the wake bench's output power agrees within 0.001 dB.

| deck at ss hot | finger by finger | merged |
|---|---|---|
| driver, code 7 | 67.4 s | 17.7 s |
| wake | 169.3 s | 36.1 s |
