# skitra

skitra is a hard-macro transmit driver on SKY130 for the cellular link of a wearable health monitor. It delivers at least 10 dBm into 50 Ω at 1.8 GHz from a transformer-coupled inverse class-D (class-D⁻¹) stage. Two thick-oxide switches drive the ends of a centre-tapped primary in antiphase, the centre tap takes the drain supply, and the primary with the drain capacitance and the reflected load forms a parallel tank at 1.8 GHz. A 4-bit MIM bank at the drains trims the tank once at test, from the reading of an on-chip peak detector on the secondary, and the code is fused. A wake-up sequencer on the transceiver's reference clock holds the macro in power-down while wake is low and raises ready on the 18th or 19th clock edge after wake.

```
 rfin_p ──┐  ┌───────────┐ gp ┌──────┐ dp ──┬──────┬─────┬──────┐
          ├──┤  predrv   ├────┤ pair │      │ bank │ inj │ xfmr ├── rfout ──┬── 50 Ω
 rfin_n ──┘  │ en, tmode ├────┤      │ dn ──┴──────┴─────┴──┬───┘           │
             └─────┬─────┘ gn └──────┘    trim[3:0]          ct = vdd_pa     det ── vdet, vdet_ref
                   │   ▲ drive_on                                             ▲ bias_on
                   └── ip, in, trim (trim mode) ──► inj                       │
 wake, rst_n ──┐  ┌─────┴──────────────────────────────────────────────────────┴─┐
 ref_clk ──────┴──┤ seq                                                          ├── ready
                  └──────────────────────────────────────────────────────────────┘
```

In trim mode the pair's gates are held low and a small current-steering pair (inj) switches a fixed tail current between the drains, so the secondary voltage follows the tank impedance at the carrier frequency. The tester reads every code at 1.71 GHz and at 1.89 GHz and fuses the code where the two readings balance (doc/datasheet.rst, Production trim).

![Difference of the trim-mode readings at 1.71 and 1.89 GHz, and zero-phase resonance error, against code at four corners](doc/trim_balance.png)

## Results

`bash .ci/run` in a fresh clone of commit b149f21, with an empty HOME, passed in 770 s (12 min 50 s) and exited 0 (a run on 0b16ae3, which changed only docs and the deck-times target since, passed in 758 s, and `make driver` in a fresh clone of 0b16ae3 with nothing built exited 0 in 169 s): pytest 516 passed, and `signoff run` ended with SIGNOFF PASS on core and on skitra, with an empty pending list. In the core configuration the 8 drawn cells passed DRC, LVS and extraction, 16 rows were met and 1 planted fault was caught, and in skitra 45 rows were met and 3 planted faults were caught. The table gives each skitra row's worst value over its corners and samples, as that run's sign-off table gave it (signoff writes the table under build/, which is not kept); every figure of every run is in doc/runs/ci_skitra.txt and doc/runs/ci_core.txt (`make ci-record`). Every block of the macro is drawn and simulated from its extracted layout, with parallel devices merged in skitra and finger by finger in core. The transformer is its lumped model, the wiring between the cells is still estimated, the sequencer comes from its RTL in Icarus between hd buffer cells, and the flow's slacks and violations from the sequencer's routed layout. Every whole-driver bench runs behind the package model (benches/package.spice) with the macro's own decoupling, and the 50 Ω load sits between rfout and rfout_ret.

| row | figure | worst | where | limit |
|---|---|---|---|---|
| pout | output power after trim | 11.12 dBm | ss hot | at least 10 dBm |
| drain_eff | drain efficiency after trim | 47.4 % | ff cold | at least 30 % |
| h3 | third harmonic at the load | −29.0 dBc | ss cold | at most −25 dBc |
| vd_peak | peak drain voltage, whole run | 4.31 V | ff cold | at most 5.0 V |
| fres_error | resonance error at the fused code | 0.51 % | tt | at most 3 % |
| supply_power | all supplies after trim | 85.4 mW | tt | at most 90 mW |
| model_agreement | model against transistors | 0.129 dB | ss cold | at most 0.5 dB |
| pd_current | power-down current after the wake run | 0.20 µA | ss hot | at most 1 µA |
| pd_current_hot | power-down current at 85 °C, the worse of a die in power-down and a die with bias_on and drive_on left open | 0.63 µA | ff cold corner at 85 °C | at most 10 µA |
| wake_settle | vdet_ref at ready against standby | 0.065 mV | ff cold | at most 2 mV |
| wake_function | output power in the burst after wake-up, code 7 | 10.78 dBm | ss hot | at least 10 dBm |
| wake_vd_peak | peak drain voltage over the wake run | 4.52 V | ff cold | at most 5.0 V |
| h2_load | second harmonic at the load after trim | −71.2 dBc | ss cold | at most −40 dBc |
| vdd_excursion | vdd at the macro against its idle value, whole driver run after trim | 60.8 mV | ff cold | at most 90 mV |
| vdd_pa_excursion | vdd_pa at the macro against its idle value, whole driver run after trim | 67.9 mV | ff cold | at most 120 mV |
| logic_bench, logic_checks, logic_reset | seq bench: failures, checks, unknown outputs | 0, 40133, 0 | | 0, at least 10000, 0 |
| wake_cycles_min, wake_cycles_max | ref_clk edges from wake to ready | 18, 18 | | 18 to 19 |
| setup_slow, hold_slow | flow, ss_n40C_1v60, 5 % derate | 3.27 ns, 0.644 ns | | at least 0 |
| setup_fast, hold_fast | flow, ff_n40C_1v95, 5 % derate | 3.81 ns, 0.157 ns | | at least 0 |
| route_violations, antenna_violations | flow | 0, 0 | | 0 |

The other rows were met as well: typical output power at code 7 (11.95 dBm at tt), trim-mode gates (6.5 mV at most) and reading (11.6 mV at least), gate crossing (1.38 V), reach of the bank (1.833 GHz at code 2, 1.774 GHz at code 13), detector stress (1.14, 1.29 and 1.50 V) and rise (0.373 V), idle current (0.015 mA), MSB node (−0.15 V), trim crossing (0.25 codes) and template (0.059 codes), and the mismatch rows (resonance error 0.50 to 0.52 %, 11.94 dBm, drain peak 3.71 to 3.74 V). The stretch rows give 49.9 % of drain efficiency at tt and a detector error of 0.77 dB (tt at 85 °C). doc/datasheet.rst gives every figure at every corner, doc/layout.md the rows of the core configuration, and doc/design_review.rst the findings that each row covers. The planted faults were each caught: pair width (function_typ), injector ratio (trim_reading), synchronous clear of the sequencer (logic_reset), and bank bit 2 in the core configuration (LVS). Of the run's time, core's spec check took 303 s and its DRC 50 s, skitra's spec check 268 s and its faults 132 s, and pytest 34 s.

The wake plot below is the wake bench at tt (`make wake-plot`, commit 3d522f9, package included, before the drawing): wake rises, bias_on follows after the synchroniser, vdet_ref settles, drive_on and ready rise on the 18th ref_clk edge, and a burst is cut by wake falling, after which ref_clk stops and the macro rests in power-down until the current is read at the end.

![Wake run at tt: ref_clk, wake, bias_on, drive_on, ready, vdet_ref and the drains](doc/wake_tt.png)

## Model

The driver model (skitra/model.py, doc/model.rst) gives output power, drain efficiency, third harmonic, drain peak and detector output against code at a corner, and the trim-mode record that the tester trims. In normal mode each drain is a half-sine clamped at zero by its switch, whose mean the winding holds at Veff = Vpa − I·Ron, into the tank formed by the transformer calculator's network and the tank bench's AC run at each code. The pair's effective on-resistance, transition loss and transition time come from a transient of the pre-driver and the pair into a reference tank tuned to 1.8 GHz at the same corner (benches/pairref.sp). The trim bench builds the model at every corner and sample, and writes its table against code beside the record. Over every code and corner its output power lies within 0.5 dB of the driver bench's, pair and bank extracted (`make model-gaps` on commit df011e7, from `make model-compare` on c0ef679 and `make driver-sweep` on 7a013f4, all before the package and the decoupling). With them, on the drawn macro at the fused codes, it lies within 0.129 dB (row model_agreement, CI on commit b149f21).

## Operation

With wake low the sequencer holds bias_on, drive_on and ready low, and the macro draws leakage only (power-down). With wake high, bias_on rises after the synchroniser, and drive_on and ready rise together on the 18th or 19th ref_clk edge after wake. Normal mode then has en high and tmode low, with the complementary carrier on rfin_p and rfin_n. The macro is idle (standby) with en low or with both inputs low, and then draws no current from vdd_pa. Trim mode has en and tmode high with the carrier running, and is used only at production test. The pins, the mode table, the rules for starting and stopping the carrier, the wake-up timing and the current of each supply in each mode are given in doc/datasheet.rst (Pins, Operating modes, Power-down and wake-up), and the trim procedure, the tester and its record in Production trim.

## Use

The project needs ngspice, the SKY130 kit under `$PDK_ROOT` (sky130A, with sky130_fd_sc_hd), Icarus Verilog, Yosys with read_slang, the stock OpenROAD flow under `$FLOW_HOME`, Python 3 with the packages in requirements.txt, and `signoff`, the project's sign-off command, which runs the benches at the corners of the locked limits and judges every row. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in signoff/pending.

| command | what it does |
|---|---|
| `make driver` | draws the core, compiles the sequencer, runs the whole driver at typical, code 7, the tank, pre-driver, detector and wake benches, and prints their figures; a missing figure names its bench and what signoff sim said |
| `make test` | the test command: draws the core, compiles the sequencer, runs pytest, then `signoff run` on every configuration in signoff/, then prints signoff/pending |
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
| `make layout` | draws every block of skitra_core into build/gds/ and extracts each with parallel devices merged into build/extracted_merged/ (doc/layout.md) |
| `make layout-plots` | redraws the pictures of the drawn cells (doc/layout_*.png) |
| `make rtl` | compiles the sequencer's RTL for d_cosim (build/rtl/skitra_seq.vvp) |
| `make seq-layout` | runs the flow bench (the stock flow on skitra_seq at the slow and fast corners) and redraws doc/seq_layout.png |
| `make wake-plot` | the wake bench at tt and doc/wake_tt.png |
| `make supply-currents` | power-down, held-high pin and trim-mode currents of each supply at each locked corner (doc/runs/supply_currents.txt) |
| `make deck-times` | the driver and wake decks at ss hot on every drawn cell merged, with their wall times (doc/runs/deck_times.txt) |
| `make decap-ac`, `make decap-esr` | the decoupling unit's impedance with the non-quasi-static AC model and gate resistance, and the driver with that series resistance (doc/decoupling.rst) |
| `make ci-record` | every figure of the last `signoff run` on skitra and on core, one line a run (doc/runs/ci_skitra.txt, doc/runs/ci_core.txt) |

## Repository

| folder | holds |
|---|---|
| spice/ | one subcircuit a file: skitra_predrv, skitra_pair, skitra_bank, skitra_bank_bias, skitra_inj, skitra_det, skitra_decap (a supply decoupling unit), skitra_core (the hard analog macro: those blocks, the fixed tank MIMs, the decoupling and the enables' pull-downs), skitra_xfmr (the lumped transformer, the only ideal elements), skitra_wires (estimated wire loads), skitra_rf (skitra_core with the transformer, the driver without its sequencer), skitra_seq (the sequencer's simulation view: its RTL through d_cosim between hd buffer cells) and the top level skitra |
| rtl/ | skitra_seq.sv, the wake-up sequencer |
| flow/ | the sequencer's flow configuration, constraints and report scripts |
| benches/ | ngspice decks: driver, tank, predrv, detector, trimmode, idle, pairref (pre-driver and pair into the model's reference tank), wake, pd, decap_ac, and the block benches injector, bankbias and decap; the package model of every whole-driver deck (package.spice); configurations for recorded runs outside CI; the sequencer's testbench seq_tb.sv and its d_cosim wrapper |
| skitra/ | Python: transformer calculator, measurements, bench figures, sequencer bench, flow bench, sequencer leakage from Liberty, detector curve, driver model, trim bench, trim tester and its records, recorded-run tables, sizing tables, plots |
| layout/ | the gdstk scripts that draw each block (core.py writes them all), their shared drawing base (draw.py, devices.py), the merged extraction for signoff/skitra.toml, and the script for their pictures |
| views/ | the integration views of skitra_core: a Verilog black box and an xschem symbol, each with the ports of its schematic in the same order |
| signoff/ | the configurations (skitra for the driver, core for the drawn cells), the locked limits and the pending list |
| tests/ | pytest; tests/cases/ holds the trim records, tests/faults/ the planted faults |
| doc/ | datasheet, driver model, design review, design failures, transformer window, crossing runs, the drawn core, recorded runs |
