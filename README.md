# skitra

skitra is a hard-macro transmit driver on SKY130 for the cellular link of a wearable health monitor. It delivers at least 10 dBm into 50 Ω at 1.8 GHz from a transformer-coupled inverse class-D (class-D⁻¹) stage. Two thick-oxide switches drive the ends of a centre-tapped primary in antiphase, the centre tap takes the drain supply, and the primary with the drain capacitance and the reflected load forms a parallel tank at 1.8 GHz. A 4-bit MIM bank at the drains trims the tank once at test, from the reading of an on-chip peak detector on the secondary, and the code is fused.

```
 rfin_p ──┐  ┌───────────┐ gp ┌──────┐ dp ──┬──────┬─────┬──────┐
          ├──┤  predrv   ├────┤ pair │      │ bank │ inj │ xfmr ├── rfout ──┬── 50 Ω
 rfin_n ──┘  │ en, tmode ├────┤      │ dn ──┴──────┴─────┴──┬───┘           │
             └─────┬─────┘ gn └──────┘    trim[3:0]          ct = vdd_pa     det ── vdet, vdet_ref
                   └── ip, in (trim mode) ──► inj
```

In trim mode the pair's gates are held low and a small current-steering pair (inj) switches a fixed tail current between the drains, so the secondary voltage follows the tank impedance at the carrier frequency. The tester reads every code at 1.71 GHz and at 1.89 GHz and fuses the code where the two readings balance (doc/datasheet.rst, Production trim).

![Difference of the trim-mode readings at 1.71 and 1.89 GHz, and zero-phase resonance error, against code at four corners](doc/trim_balance.png)

## Results after trim

The trim bench of `signoff run signoff/skitra.toml` (in CI) runs at each locked corner. The model gives the die's two-frequency record, the tester picks the code, and the transistors confirm it with the trim-mode deck at the picked code and its neighbours, and with the driver deck and the tank deck at that code. The pair and the bank are simulated from their extracted layout, every other block from its schematic. The figures are the trim bench's printout in `make model-compare` on commit c0ef679 (doc/runs/model_compare.txt), which runs the same bench at the four corners.

| corner | resonance at code 7 (before trim) | code fused | resonance error | output power | drain efficiency | third harmonic | peak drain voltage | supply power |
|---|---|---|---|---|---|---|---|---|
| tt | 1.8003 GHz (+0.02 %) | 7 | +0.02 % | 11.87 dBm | 51.7 % | −32.6 dBc | 3.69 V | 77.7 mW |
| ss hot | 1.6851 GHz (−6.38 %) | 3 | +0.49 % | 10.96 dBm | 52.7 % | −30.1 dBc | 3.13 V | 62.0 mW |
| ss cold | 1.6871 GHz (−6.27 %) | 3 | +0.69 % | 11.24 dBm | 55.6 % | −30.8 dBc | 3.27 V | 61.2 mW |
| ff cold | 1.9279 GHz (+7.11 %) | 12 | +0.26 % | 12.65 dBm | 50.1 % | −50.6 dBc | 4.29 V | 95.1 mW |
| limit | | | at most 3 % | at least 10 dBm | at least 30 % | at most −25 dBc | at most 5 V | at most 90 mW at tt |
| design target | | | | at least 11 dBm (missed at ss hot) | at least 45 % at tt | at most −27 dBc | at most 4.4 V at ff cold | at most 75 mW at tt (missed) |

The peak drain voltage is taken over the whole run, with the carrier and en starting and stopping. Supply power is bounded at tt only. The balance crossings, the picks of the transistors' own trim records and the figures under mismatch are given in doc/datasheet.rst (Production trim, Electrical characteristics).

The trim bench also prints model_err_db, the driver model's output power against the transistors' at the fused code, which the row model_agreement holds within 0.5 dB. In the same run the model's figure comes from block runs and the transistors' from the driver deck:

| corner | model output power | transistors | model_err_db |
|---|---|---|---|
| tt | 11.79 dBm | 11.87 dBm | 0.079 dB |
| ss hot | 10.85 dBm | 10.96 dBm | 0.109 dB |
| ss cold | 11.12 dBm | 11.24 dBm | 0.120 dB |
| ff cold | 12.58 dBm | 12.65 dBm | 0.065 dB |
| limit | | | at most 0.5 dB (design target 0.3 dB) |

`signoff run --release` was run once on each configuration with the lock beside the project (doc/runs/release_skitra.txt on commit f9257a4, doc/runs/release_core.txt on commit 722259a). Both end with SIGNOFF PASS. skitra passes 26 of 26 spec items and catches both of its planted faults, and core passes DRC, LVS, its spec items and its planted fault. At those commits signoff/pending held only the power-down mode.

## Results at typical

Whole driver and block benches at tt, 25 °C, vdd 1.8 V, vdd_pa 1.2 V, code 7, with the kit's models, junction areas and estimated wire loads. Where a bench holds the pair or the bank, they come from their extracted layout (ext); the other blocks come from their schematic (sch). Each figure comes from the run named beside it, and the runs' printouts are in doc/runs/.

| bench | figure | value | design target or limit | source | run |
|---|---|---|---|---|---|
| driver | output power into 50 Ω | 11.87 dBm | at least 11 dBm | ext | `make driver-codes`, commit 7808afa |
| driver | drain efficiency | 51.7 % | at least 45 % | ext | `make driver-codes`, commit 7808afa |
| driver | third harmonic at the load | −32.6 dBc | at most −27 dBc | ext | `make driver-codes`, commit 7808afa |
| driver | peak drain voltage, whole run with carrier and en start and stop | 3.69 V | at most 4.4 V at ff cold | ext | `make driver-codes`, commit 7808afa |
| driver | peak drain voltage around the en stop and start | 3.58 V | | ext | `make driver-codes`, commit 7808afa |
| driver | supply power (vdd_pa 29.7 mW, vdd 48.0 mW) | 77.7 mW | at most 75 mW (missed) | ext | `make driver-codes`, commit 7808afa |
| driver | idle vdd_pa current, before and after the bursts | 0.018 mA | under 1 mA | ext | `make driver-codes`, commit 7808afa |
| driver | vdet, vdet_ref while transmitting | 0.978 V, 0.381 V | | ext | `make driver-codes`, commit 7808afa |
| driver | MSB switch node, code 0 (bit off) | 1.07 to 3.46 V | above −0.3 V | ext | `make driver-codes`, commit 7808afa |
| driver | MSB switch node, code 15 (bit on) | −0.15 to 0.10 V | above −0.3 V | ext | `make driver-codes`, commit 7808afa |
| tank | zero-phase resonance, code 7 | 1.8003 GHz (+0.02 %) | | ext | `make tank-reach`, commit 7808afa |
| tank | zero-phase resonance, codes 0 and 15 | 2.026 GHz (+12.6 %), 1.612 GHz (−10.4 %) | | ext | `make tank-reach`, commit 7808afa |
| tank | common-mode resonance, code 7 | 3.36 GHz | inside the window of doc/transformer.rst | ext | `make tank-reach`, commit 7808afa |
| tank | impedance at resonance, code 7 | 255 Ω | | ext | `make tank-reach`, commit 7808afa |
| predrv | gate crossing voltage | 1.42 V | at least 1.1 V | sch | `make bench-corners`, commit 7808afa |
| predrv | gate rise and fall, 20 to 80 % | 40 ps, 38 ps | within 60 ps at ss | sch | `make bench-corners`, commit 7808afa |
| predrv | power, pair drains on resistors | 42.8 mW | at most 45 mW | sch | `make bench-corners`, commit 7808afa |
| detector | vdet at 4 and 12 dBm, vdet_ref | 0.588 V, 0.993 V, 0.387 V | rise at least 0.3 V | sch | `make bench-corners`, commit 7808afa |
| detector | attack, −12 to 12 dBm | 3.1 ns | under 5 ns | sch | `make bench-corners`, commit 7808afa |
| detector | loading of rfout | 0.047 dB | under 0.1 dB | sch | `make bench-corners`, commit 7808afa |
| detector | largest 1.8 V device voltage at 13 dBm (gate-source, gate-drain, drain-source) | 1.07 V, 0.75 V, 1.43 V | at most 1.8 V | sch | `make bench-corners`, commit 7808afa |
| detector | conversion error, 4 to 12 dBm, −20 to 85 °C | 0.41 dB | at most 1.5 dB (stretch) | sch | `make bench-corners`, commit 7808afa |
| trim mode | rfout and reading at code 7, at 1.71 and 1.89 GHz | 172 mV and 45.5 mV, 177 mV and 46.9 mV | | ext | `make trim-records`, commit a48e04c |
| trim mode | code fused by the tester, code nearest 1.8 GHz | 7 (+0.02 %), 7 | within one code | ext | `make trim-records`, commit a48e04c |

The predrv bench loads the pre-driver with the pair's gates as a schematic and its drains on resistors. The datasheet (doc/datasheet.rst) gives the characteristics at every corner for a user of the macro. The design failures met so far, with their causes and fixes, are in doc/design_failures.rst, and the review findings with the runs that cover them in doc/design_review.rst.

## Model

The driver model (skitra/model.py, doc/model.rst) gives output power, drain efficiency, third harmonic, drain peak and detector output against code at a corner, and the trim-mode record that the tester trims. In normal mode each drain is a half-sine clamped at zero by its switch, whose mean the winding holds at Veff = Vpa − I·Ron, into the tank formed by the transformer calculator's network and the tank bench's AC run at each code. The pair's effective on-resistance, transition loss and transition time come from a transient of the pre-driver and the pair into a reference tank tuned to 1.8 GHz at the same corner (benches/pairref.sp). The trim bench builds the model at every corner and sample, and writes its table against code beside the record. Over every code and corner its output power lies within 0.5 dB of the driver bench's, pair and bank extracted (`make model-gaps` on commit df011e7, from `make model-compare` on c0ef679 and `make driver-sweep` on 7a013f4).

## Operation

Normal mode has en high and tmode low, with the complementary carrier on rfin_p and rfin_n. The macro is idle with en low or with both inputs low, and then draws no current from vdd_pa. Trim mode has en and tmode high with the carrier running, and is used only at production test. The pins, the mode table, the rules for starting and stopping the carrier and the current in each mode are given in doc/datasheet.rst (Pins, Operating modes), and the trim procedure, the tester and its record in Production trim.

## Use

The project needs ngspice, the SKY130 kit under `$PDK_ROOT` (sky130A), Python 3 with the packages in requirements.txt, and `signoff`, the project's sign-off command, which runs the benches at the corners of the locked limits and judges every row. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in signoff/pending.

| command | what it does |
|---|---|
| `make driver` | runs the whole driver at typical, code 7, and the tank, pre-driver and detector benches, and prints their figures |
| `make test` | the test command: draws the core, runs pytest, then `signoff run` on every configuration in signoff/, then prints signoff/pending |
| `make tables` | regenerates the sizing tables in skitra/tables/ (gm/ID, current density, Ron·W, Cgg/W, Cdd/W, inverter delay against fanout) |
| `make driver-codes`, `tank-reach`, `trim-records`, `idle-states`, `bench-corners`, `detector-curve` | recorded runs outside CI, written to doc/runs/ (`trim-records` also writes the transistor trim records in tests/cases/) |
| `make driver-sweep` | the driver at every code and locked corner (doc/runs/driver_sweep.txt, doc/driver_sweep.png) |
| `make model-compare` | the trim bench at the four locked corners: the model's trim record at every code against the transistors' records, and the model's normal-mode figures against the transistors' at the fused code (doc/runs/model_compare.txt) |
| `make model-gaps` | the model's table against the driver sweep at every code, from the two recorded runs (doc/runs/model_gaps.txt) |
| `make waveforms` | the driver at tt, code 7, and the picture of its drain and output waveforms (doc/waveforms_tt.png) |
| `make kh-window` | driver and common-mode resonance against the transformer's kh at the tuned code of tt, ss hot and ff cold (doc/transformer.rst) |
| `make crossings` | the block benches at the crossings of the specification's ranges, from benches/crossings.toml outside CI (doc/crossings.rst) |
| `make lumped-records` | regenerates the lumped-network trim records in tests/cases/ |
| `python3 -m skitra.tester RECORD` | trims one die from its record (doc/datasheet.rst, Tester) |
| `python3 -m skitra.trimbench template LOG` | writes the tester's template (skitra/tables/trim_template.csv) from the log of the trim bench at tt |
| `make plots` | redraws doc/trim_balance.png, doc/detector_curve.png, doc/model_compare.png and doc/driver_sweep.png from the recorded runs |
| `make layout` | draws skitra_pair and skitra_bank into build/gds/ (doc/layout.md) |
| `make layout-plots` | redraws doc/layout_pair.png and doc/layout_bank.png from the drawn cells |

## Repository

| folder | holds |
|---|---|
| spice/ | one subcircuit a file: skitra_predrv, skitra_pair, skitra_bank, skitra_bank_bias, skitra_inj, skitra_det, skitra_xfmr (the lumped transformer, the only ideal elements), skitra_wires (estimated wire loads) and the top level skitra |
| benches/ | ngspice decks: driver, tank, predrv, detector, trimmode, idle, pairref (pre-driver and pair into the model's reference tank) |
| skitra/ | Python: transformer calculator, measurements, bench figures, detector curve, driver model, trim bench, trim tester and its records, recorded-run tables, sizing tables, plots |
| layout/ | the gdstk script that draws skitra_pair and skitra_bank, and the script for their pictures |
| signoff/ | the configurations (skitra for the driver, core for the drawn cells), the locked limits and the pending list |
| tests/ | pytest; tests/cases/ holds the trim records, tests/faults/ the planted faults |
| doc/ | datasheet, driver model, design review, design failures, transformer window, crossing runs, the drawn core, recorded runs |
