Design review
=============

The plan was reviewed for faults in ordinary operation, at limits, in mode changes and against its budgets, by hand calculation, once before any circuit work and once after the first circuit. The revision for power-down was reviewed a third time (see Power-down revision). The table keeps each finding in the project's terms with the test or run that covers it. "CI" means a row of signoff/skitra.toml that every landing runs; "recorded" means a make target whose printout is in doc/runs/. Figures marked "pair and bank extracted" come from runs with the drawn pair and bank; the others are from the schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 25 25

   * - id
     - failing case
     - severity
     - fix
     - test or run, and status
   * - R1
     - A carrier stopped or parked with one input high, or a power-up with inputs parked, holds one switch on. vdd_pa then drives about 94 mA through half a winding, and the next edge releases it as a 7 to 9 V drain spike.
     - breaks vd_peak and idle
     - en with an internal pull-down gates both gates low, the chains have an even inversion count, the gates have pull-downs, and the carrier starts and stops with both inputs low.
     - CI: driver bench starts idle, runs the carrier, stops and restarts it with en, stops it with both inputs low; rows idle_current (0.018 mA at tt and code 7, pair and bank extracted, `make driver-codes`, doc/runs/driver_codes_tt.txt) and vd_peak_mismatch over the whole run. Recorded: every static input state in both supply orders (idle_states_tt), at most 0.019 mA in every legal idle state and 94 mA with one input parked high and en high.
   * - R2
     - Trim by weak drive of the main pair loads the drains through the gate-drain capacitance and moves the apparent resonance by up to 6 %.
     - breaks the trim
     - The pair is held off in trim mode and a small steering pair injects a fixed tail current.
     - CI: rows trim_gates_low and trim_reading at codes 0, 7 and 15 at every corner. Recorded on the first circuit: all 16 codes at 1.8 GHz at tt, ss cold and ff cold (trim_sweep_*), where a 1/V² fit picked one code low and, through the detector, code 1 at ss cold (+3.8 %), which led to V1. Recorded on the present circuit: all 16 codes at 1.71 and 1.89 GHz at tt, ss hot, ss cold and ff cold (trim_records_*), where the tester fuses the code nearest 1.8 GHz at each (7, 3, 3, 12, pair and bank extracted).
   * - R3
     - The bank is too short at ff cold when an off bit keeps a third of its capacitance.
     - breaks fres_error
     - Bits are sized by their step. The LSB step is 26 fF differential and the nominal code 7.
     - CI: rows reach_high (code 2 above 1.8 GHz) and reach_low (code 13 below) at every corner. Recorded: tank at codes 0, 2, 7, 13 and 15 at every corner (tank_reach).
   * - R4
     - The tank's magnitude peak lies 1.7 % above its zero-phase frequency, so a peak-reading bench shows a correct pick as off.
     - breaks fres_error
     - The resonance is the zero crossing of the phase of the differential impedance, in the tank bench's figures and the trim fit.
     - CI: measurement test on the lumped tank with zero phase at 1.800 GHz and magnitude peak at 1.830 GHz (tests/test_measure.py).
   * - R5
     - A differential bank passes the drains' common-mode half-sines to its switch nodes, which fall to about −0.65 V.
     - costs margin, substrate current
     - Single-ended bank halves, each bit's MIM returned to vss through its own switch.
     - CI: row msb_node at codes 0 and 15 at every corner (lowest −0.15 V, at ss hot and code 15, pair and bank extracted).
   * - R6
     - The switch's drain capacitance is larger than planned, which lowers the common-mode resonance and detunes the trim.
     - costs margin
     - The single-ended capacitance is budgeted as a whole. It came to 1.5 pF a drain, so the transformer's halves are coupled at kh 0.55 and the fixed tank MIM sits from each drain to vss.
     - CI: the trim bench prints the common-mode resonance at the picked code of every corner (3.35 to 3.39 GHz at kh 0.55, pair and bank extracted). Recorded: doc/transformer.rst (kh_window) and doc/crossings.rst (crossings). Closed.
   * - R7
     - A parabola fitted in dB to a low-Q record is pulled toward the range ends and can wrap into a wrong 4-bit code.
     - breaks the trim
     - Readings were to be converted to amplitude with 1/V² fitted against code. The fit was replaced by the two-frequency balance of V1, which fits no curve.
     - See V1 and V3.
   * - R8
     - A symmetric last stage crosses at vdd/2, below the pair's threshold at ss, so both switches are off around each crossing.
     - costs margin, model agreement
     - The last stage is skewed to cross at 1.1 V or more.
     - CI: row gate_crossing at every corner (1.31 V at ss hot, 1.42 V at tt, 1.59 V at ff cold, `make bench-corners`, doc/runs/predrv_corners.txt), and row model_agreement, whose model takes Ron and the transition loss from a transient of the pre-driver and the pair at each corner (model_err_db 0.109 dB at ss hot and 0.120 dB at ss cold, pair and bank extracted, `make model-compare`).
   * - R9
     - rfout spans 0.50 to 1.26 V peak from 4 to 12 dBm, so a 1.8 V detector device can see about 2.5 V at ff cold.
     - breaks the pin range, device rating
     - A capacitive divider ahead of the rectifier. vdet must rise at least 0.3 V from 4 to 12 dBm.
     - CI: rows detector_gate_source, detector_gate_drain, detector_drain_source (at most 1.49 V, ss cold) and detector_rise (at least 0.385 V, ss hot) at every corner, at 13 dBm.
   * - C1
     - Using en to start or stop the carrier with an input parked high builds current in half the winding before the first edge, a 7 to 9 V spike.
     - breaks vd_peak
     - en may change only while the carrier runs or both inputs are low, and must fall before the carrier parks (doc/datasheet.rst, Operating modes).
     - CI: the driver bench drops en and raises it again while the carrier runs, inside the vd_peak run; 3.58 V around those edges at tt (pair and bank extracted).
   * - C2
     - Trim mode was never simulated on transistors, and its signal lies below the detector's tested range, so a dead injector or a detector blind below 0 dBm would pass every row.
     - breaks the trim
     - A transistor trim-mode bench with injector, tank and detector, and a detector curve down to −12 dBm.
     - CI: rows trim_reading and trim_gates_low at codes 0, 7 and 15 at every corner, detector bench from −18 to 13 dBm. Recorded: every code at 1.71 and 1.89 GHz at every corner, with readings of 9.2 to 90.5 mV (pair and bank extracted, trim_records_*). The model's trim record at every code lies within 3.0 mV of these records at every corner, and the balance crossings within 0.035 codes (pair and bank extracted, `make model-compare`, doc/model.rst).
   * - V1
     - A pick fitted to the typical single-frequency curve lands one to two codes low at the slow corners, where the amplitude peak lies below zero phase and neighbouring codes differ by less than 0.4 mV.
     - breaks fres_error
     - Two-frequency balance trim. Each code is read at 1.71 and 1.89 GHz and the code is fused where the difference of the readings crosses zero, less the typical offset between crossing and zero-phase code.
     - CI: tester on the transistor records of tt, ss hot, ss cold and ff cold in three row orders, and with 0.2 mV rms reading noise (10 seeds) and ±5 mV offset on vdet, within one code (tests/test_tester.py). The trim bench picks the code on the model's record at every corner and over 10 mismatch samples at tt, and the transistors confirm it (rows fres_error, fres_error_mismatch and trim_crossing). Recorded: trim_records_*. Closed.
   * - V2
     - A transformer with kh up to 0.7 meets a lower bound on kh, yet its common-mode resonance lies far above 2f0 and leaves less impedance there than kh 0.4 did.
     - costs h3 margin
     - The transformer's requirement is a window, Lh·(1 − kh) from 1.2 to 1.5 nH (kh 0.50 to 0.58 at 9.0 nH).
     - Recorded: driver and tank at the tuned code of tt, ss hot and ff cold with kh from 0.40 to 0.70 (doc/transformer.rst, kh_window).
   * - V3
     - A range rule on the amplitude vertex fails a die whose zero phase is just below code 0 although code 0 suits it.
     - breaks the trim at the low end
     - The range rule applies to the zero-phase code from the crossing, extrapolated from the end codes, and fails a die only where the end code would leave more than 2 %.
     - CI: lumped-network records with zero phase at 0.0, 3.3, 7, 12.8 and 15.0 fuse 0, 3, 7, 13 and 15, and at −1.5 and 16.5 fail (tests/test_tester.py).

Power-down revision
-------------------

The revision adds a power-down mode, the wake-up sequencer skitra_seq with the pins wake, ref_clk, rst_n and ready, and the wake, pd, seq and flow benches with their rows. It was reviewed once more by reading the specification, the plan, the landed decks and the run records, with scratch runs of the landed driver deck and operating point, and scratch leakage runs of the landed circuit for the figures at ff and 85 °C. Scratch runs were not kept.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 25 25

   * - id
     - failing case
     - severity
     - fix
     - test or run, and status
   * - W1
     - ready fell one ref_clk cycle before bias_on, and the OFF state showed at no pin. A transceiver that stops ref_clk once ready is low then leaves the sequencer with bias_on high, and the detector draws 0.44 mA for the whole of power-down.
     - breaks pd_current in use, seen by no row
     - bias_on, drive_on and ready fall on the same ref_clk edge, and ref_clk may stop once ready is low.
     - CI: the wake bench stops ref_clk on the first edge after ready falls, and row pd_current holds the current at 1 µA at every corner. The seq bench's random run stops ref_clk right after ready falls (rows logic_bench and logic_checks).
   * - W2
     - A wake bench clocked at 26 MHz gives the detector 615 ns to settle instead of the 417 ns at 38.4 MHz, so the worst settling is never run. The wake time follows from the sequencer's count and the bench's clock alone, so a one-cycle slip would pass a 1 µs row. vdet_ref moves by 5 to 17 mV while the carrier runs (0.74 V per volt of vdd), so a settled value read during the burst fails for reasons unrelated to settling.
     - settling untested, wake time row vacuous
     - The wake bench runs ref_clk at 38.4 MHz. The wake time is held to 18 or 19 ref_clk cycles on the seq bench. The settled value of vdet_ref is its mean over a carrier-free standby window after ready.
     - CI: row wake_settle on the wake bench at 38.4 MHz at every corner, against the mean over a carrier-free standby window after ready. Rows wake_cycles_min and wake_cycles_max on the seq bench.
   * - W3
     - pd_ua taken from a transient leaves out the sequencer, which runs in Icarus and draws no current. A 10 µA row at every locked corner sat 30 times above the estimates there, while the worst case, ff at vdd 1.98 V and 85 °C (41 µA, from the pre-driver's last-stage pfets), lay at no locked corner.
     - rows wrong as defined, margin unchecked
     - pd_ua adds the sequencer's Liberty leakage at the nearest hd corner, stated as an estimate. pd_current holds 1 µA at every locked corner, and a short pd bench at 85 °C holds pd_current_hot at 10 µA. Every pfet that sits off with vdd across it in power-down, the last stage among them, is drawn at l 0.18 instead of 0.15. pfet_01v8_hvt, the plan's fix, gave the gates too little drive at ff cold (doc/design_failures.rst, High-threshold pfets too weak for the last stage).
     - CI: rows pd_current (wake bench) and pd_current_hot (pd bench at 85 °C at every process corner), with pd_ua including the sequencer's Liberty leakage at the nearest hd corner. Row gate_crossing at every corner with those pfets at l 0.18.
   * - W4
     - The recorded release runs already take about 31 minutes (1311 s and 158 s for skitra, 377 s for core, doc/runs/release_*.txt). ngspice caps its step at the deck's TSTEP, so a 1.2 µs wake deck at the driver deck's TSTEP of 2 ps takes about 600,000 points, 10 to 20 minutes a corner. With a TSTEP of 1 ns the driver deck's output power moved by 0.014 dB and its drain peak by about 20 mV.
     - breaks the 30-minute aim of CI
     - The wake deck runs a short burst with a TSTEP of about 1 ns. The core configuration's trim bench leaves out the model's normal-mode part. The benches' steps are checked against their accuracy.
     - CI: the wake deck at a TSTEP of 1 ns (about 8 minutes a corner, the four corners in parallel), and the core configuration's trim bench running only the pick, tank and driver decks (147 s against 945 s before). The whole .ci/run in a fresh clone passed in 1134 s on commit 69f8efa: skitra's spec check 779 s and its faults 182 s, core's checks 150 s, pytest 17 s. No row, corner or sample was dropped.
   * - W5
     - The reset test counted unknown outputs only from the first ref_clk edge after rst_n fell. With the oscillator not yet started, or the clock stopped in OFF, that window is empty, so a synchronous clear would pass while bias_on and drive_on stay unknown.
     - untestable
     - Every output is checked for unknowns and for its reset value 1 ns after every fall of rst_n, with a directed case where ref_clk is stopped. The planted logic fault is a synchronous clear.
     - CI: the seq bench's reset test, with a directed case with ref_clk stopped at power-up (row logic_reset). Planted fault seq_sync_clear, a synchronous clear that logic_reset catches with 18 unknown outputs against 0.

The flow's antenna violations have their own row (antenna_violations) beside the routing violations. The wake bench's drain peak (row wake_vd_peak) sees one phase of drive_on falling at each corner: 4.60 V at ff cold in CI on commit 69f8efa (pair and bank extracted, ideal supplies), 0.40 V under the limit, against the 4.48 V that the budget took from the driver sweep.

Drawn macro revision
--------------------

The revision makes skitra_core the hard analog macro (pre-driver, pair, bank, bank bias, injector, detector, fixed tank MIMs, decoupling and the enables' pull-downs), returns the secondary on its own pin rfout_ret, puts every whole-driver bench behind one package model (benches/package.spice), and simulates the pair and the bank from extractions with parallel fingers merged. It was reviewed a fourth time by reading the specification, the plan, the landed decks and configurations, with hand calculation, operating-point runs of the kit's devices, a lumped calculation of the network and bonds, and scratch runs of the landed driver deck with the package at tt and ss hot. The review's claim that a configuration needs a locked limits file of its own name was tried and does not hold.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 25 25

   * - id
     - failing case
     - severity
     - fix
     - test or run, and status
   * - M1
     - The package budgets rest on 100 pF with 0.3 Ω in series, but the kit's MOS models are quasi-static with no gate resistance and extraction is capacitance only, so a MOS capacitor simulates as ideal. In silicon its channel puts about R□·L²/(12·area) in series (R□ near 8 kΩ at ss hot), so 10 to 20 µm fingers would give 3 to 5 Ω at 3.6 GHz and send most of the 2f0 current back through the bonds.
     - untestable
     - Fingers 2 µm long and 15 µm wide (skitra_decap). The ring of the bond loop is damped by an explicit res_generic_po in series with three of each unit's seven MOS capacitors.
     - Recorded: `make decap-ac` (doc/runs/decap_ac.txt, doc/decoupling.rst), the unit and the three units of each supply at ss hot and tt with the kit's non-quasi-static AC model on every instance and the poly gate's resistance. `make decap-esr` (doc/runs/decap_esr.txt): the driver deck at tt and ss hot with that series resistance added.
   * - M2
     - The secondary's cold end sat on the macro's vss, so the load current crossed the vss bonds, and the trim decks saw secondary inductance that the model and the tank bench did not.
     - costs margin, breaks trim_crossing with a fuller package
     - The secondary returns on rfout_ret. The 50 Ω load sits between rfout and rfout_ret in the model, the tank bench and every deck, and the output's bonds stay outside that reference plane.
     - CI: rows trim_crossing and h2_load at every corner with the package. Recorded: `make decap-removed` (doc/runs/decap_removed.txt, doc/decoupling.rst), the driver deck with the decoupling units removed, −62.3 dBc at tt and −56.4 dBc at ss hot, code 7.
   * - M3
     - With the sequencer outside the hard macro, a sequencer domain that is off or not yet reset leaves bias_on and drive_on floating, and the detector draws 0.52 mA with bias_on at 0.9 V.
     - breaks pd_current in integration
     - Pull-downs of about 100 kΩ (res_high_po) on bias_on and drive_on inside skitra_core. wake is driven by the SoC's logic, so its simulation-only pull-down is gone. The datasheet requires the sequencer on an always-on domain of vdd or behind isolation that clamps both enables low.
     - CI: the pd bench holds a second die whose bias_on and drive_on are left open, and pd_ua is the larger of the two dies (row pd_current_hot at 85 °C at every process corner).
   * - M4
     - The output power after trim on the assembled top barely sees tuning, and the drain buses of the top would reach the models configuration only as a typed estimate.
     - untestable as planned
     - The top's configuration holds the tank's reach at codes 2 and 13 and the resonance error at the picked code from its full extraction, and any wiring estimate in the models configuration is generated from that extraction.
     - In the drawing of the top.
   * - M5
     - Extracting every block finger by finger would take the driver deck to 90 to 145 s and the wake deck to 18 to 29 minutes a corner, and CI past 30 minutes.
     - breaks the CI budget
     - signoff/skitra.toml simulates every drawn cell (pair, bank, pre-driver, injector, detector, bank bias, decoupling unit, tank MIMs) from an extraction with parallel devices merged (layout/extract.py, given as each cell's extracted netlist); signoff/core.toml keeps Magic's own, finger by finger, on benches of one block each.
     - Recorded: `make deck-times` (doc/runs/deck_times.txt) with every block drawn, at ss hot: driver deck 44.2 s and wake deck 55.2 s on every drawn cell merged, where the driver deck finger by finger ran past 15 minutes and was stopped (scratch run of the same target before it was cut to the merged runs, not kept). CI: the whole .ci/run in a fresh clone, 770 s on commit b149f21, of which the core configuration's benches took 303 s and the driver configuration's benches 268 s and its faults 132 s (see the README).

Magic reads the GDS port labels as plain labels, so a LEF written without `port makeall` carries no pins. This belongs to the drawing of the top, where a test reads the LEF's pins against the schematic's ports. ff cold was run with the package before the decoupling was settled: the trim bench there first gave dips of −90.1 mV on vdd and −126.9 mV on vdd_pa, which led to three decoupling units a supply (doc/design_failures.rst), and the drain peak with the package is held by rows vd_peak and wake_vd_peak at every corner.

Planted faults
--------------

Each planted fault is a patch in tests/faults/ that the faults check applies to a copy of the project, where it must turn a passing item into a failing one.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - patch
     - slip
     - what catches it
   * - pair_width
     - the pair's fingers 1 µm wide instead of 10 µm, in layout/core.py and spice/skitra_pair.spice alike, so that LVS and the merged extraction still match
     - row function_typ of signoff/skitra.toml: 2.9 dBm at tt
   * - bank_bit2_units
     - bit 2 drawn with two MIM units a half instead of four
     - LVS of signoff/core.toml, a size mismatch of the merged MIMs on swp2 and swn2
   * - injector_ratio
     - the injector's tail typed like its reference diode (60/0.5 µm, nf 6, for 600/0.5 µm, nf 60), a mirror ratio of 1 instead of 10
     - row trim_reading of signoff/skitra.toml at every corner. The tail current, which the model takes as its trim-mode parameter (tail_ma), falls from 2.80, 1.98, 2.00 and 3.86 mA to 0.30, 0.22, 0.21 and 0.41 mA at tt, ss hot, ss cold and ff cold, and the readings at codes 0, 7 and 15 to 0.55 to 3.35 mV, against at least 5 mV
   * - seq_sync_clear
     - every flop of skitra_seq cleared at a rising edge of ref_clk instead of at once, when rst_n falls
     - row logic_reset of signoff/skitra.toml, through the seq bench's directed case with ref_clk stopped at power-up: 18 unknown outputs against 0 on the clean sequencer

The figures under the analog and layout faults come from the faults check of `signoff run signoff/skitra.toml` in CI on commit a00f770, pair and bank extracted, and those under seq_sync_clear from the seq bench in Icarus on the patched and the clean RTL. The clean tail currents are the trim bench's tail_ma in `make model-compare` on commit c0ef679 (doc/runs/model_compare.txt, extracted).
