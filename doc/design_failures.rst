Design failures
===============

Each entry gives what failed, its cause and the fix. Figures are at tt unless a corner is named, and from the schematic unless marked as from the extracted pair and bank. Figures of the design as it stands come from the recorded runs in doc/runs/ or from CI's rows, as named. Figures of a rejected variant come from scratch runs of a private copy of the block's deck, which were not kept and are marked as such.

Pre-driver last stage too weak
------------------------------
With the planned last stage of Wn 100 µm and Wp 300 µm the gate rise was 65 ps at tt (scratch runs of the predrv bench), over the 60 ps allowed at ss. The pair's gate measures 1.70 pF with its drains moving, plus 40 fF of wire, and the pfet limits the rise. 140/450 µm still gave 59 ps at ss. The last stage is now 150/560 µm with stage 2 at 50/140 µm, which gave at most 51 ps at ss and raised the pre-driver power at tt from 32 to 41 mW (`make bench-corners` as first recorded, commit 152e33a). The present record gives 52 ps at ss hot and 42.8 mW at tt (`make bench-corners`, commit 7808afa, doc/runs/predrv_corners.txt).

Supply power over its design target
-----------------------------------
The first circuit drew 76.9 mW at tt against the 75 mW design target (the specification's limit is 90 mW), 45.4 mW of it from vdd (`make driver-codes` as recorded on the schematic, commit 152e33a). Scaling the last two pre-driver stages to 0.85 brought the total to 73.2 mW (`signoff sim` of the driver and predrv benches on that variant, not kept), but the slower edges worsened the third harmonic from −26.8 to −25.8 dBc and the gate rise at ss to 57 ps, so the full-size stage was kept. The third harmonic had the thinner margin to its limit then. With the pair and bank extracted the driver draws 77.7 mW at tt and code 7, 48.0 mW of it from vdd, and gives −32.6 dBc (`make driver-codes`, commit 7808afa, doc/runs/driver_codes_tt.txt). The smaller stage could now be reconsidered, but it would also lower the output power at ss hot, which is under its own target.

Third harmonic over its design target
-------------------------------------
The first circuit gave −26.8 dBc at tt and code 7 (`make driver-codes` as recorded on the schematic, commit 152e33a) against the −27 dBc design target, and −25.7 dBc at ss hot and code 3 (scratch runs, not kept). The common-mode resonance sat at 2.95 GHz, so the drains' even-harmonic half-sines saw less common-mode impedance than planned. The primary halves are now coupled at kh 0.55, which gives −28.8 dBc at tt (kh_window, first version). The fixed tank capacitance then moved from across the primary to each drain (see the entry on the neighbouring code). With the pair and bank extracted the trim bench gives −32.6 dBc at tt and −30.1 to −30.8 dBc at the slow corners after trim (`make model-compare`, commit c0ef679, doc/runs/model_compare.txt).

Single-ended capacitance above its budget
-----------------------------------------
The budget was about 1.0 pF a drain. A bank half needs 7 steps of 48 fF at code 7 even with ideal switches, and a thick-oxide switch adds about 0.53 fF/µm when off, so a bit's Q of at least 15 at ss hot leaves about 0.5 pF a half at code 0. Each drain carries 1.5 pF at tt (pair, wires, injector and bank half), and accepting a bit Q of 15 would save only about 0.07 pF (scratch AC runs of the bank, not kept). With kh 0.4 the common-mode resonance fell to 2.95 GHz at code 7 (tank_reach, first circuit). The transformer's halves are now coupled at kh 0.55 with the same 9.0 nH differential, which moves it to 3.58 GHz with the fixed MIM across the primary (doc/transformer.rst).

Bank reach short at ff cold
---------------------------
With a 24 fF differential LSB step, ff cold crossed 1.8 GHz at code 13.4 (scratch tank runs, not kept), only 1.6 codes from the end, because frequency goes as the inverse square root of capacitance and the steps shrink in frequency at the top. The LSB step was raised to 26 fF. The tank bench now puts 1.8 GHz between codes 2 and 13 at every corner (tank_reach, and the rows reach_high and reach_low in CI).

Injector headroom at ss
-----------------------
Small mirror devices went into triode at ss with the tail node at 0.18 V. The mirror is now 60/600 µm and the steering pair 60 µm, and the tail node sits at 0.21 V at ss (scratch DC runs of the injector, not kept). With the pair and bank extracted the tail is 1.98 mA at ss hot and 2.00 mA at ss cold, about the 2 mA planned (tail_ma, `make model-compare`, commit c0ef679), and the weakest trim-mode reading is 9.2 mV (ss hot, code 15, 1.89 GHz, `make trim-records`, commit a48e04c).

Trim pick from detector readings at ss cold
-------------------------------------------
The trim sweep at ss cold (doc/runs/trim_sweep_ss_cold.txt) peaks in rfout amplitude near code 2, one code below the code nearest 1.8 GHz (code 3), as at tt and ff cold. Through the detector, with each reading converted by the curve taken at tt, the fitted vertex moves to 0.98 and the pick to code 1, whose resonance lies 3.8 % above 1.8 GHz. The readings there are 14 to 26 mV, where the detector's curve bends between square-law and linear differently from tt. The tester now trims by the balance of two frequencies, in which the detector's law cancels, and fuses code 3 at ss cold (doc/runs/trim_records_summary.txt).

Poly resistor sheet value
-------------------------
The first sizing took res_high_po as about 2 kΩ/sq. The kit's model gives about 320 to 380 Ω/sq at w 0.35 µm (54.7 kΩ at l 54 µm), so every pull-down, bias and feed resistor was sized from a value measured in scratch DC runs.

Detector attack too slow
------------------------
The first detector settled in 10.2 ns (scratch runs of the detector bench, not kept). The hold charge pulled the sense node down, which recovered through 10 kΩ and 170 fF, and a 50 µA follower settled slowly into the 10 pF pin. A 2.8 kΩ feed, a 9 fF hold MIM, a 4 µA bleed and a 150 µm follower at 200 µA bring the attack to 3.1 ns at tt and 4.3 ns at ss hot (detector_corners, attack_ns in each run's log).

Detector bias stack too tall at 1.62 V
--------------------------------------
The rectifier and the follower each drop 0.6 to 0.85 V near threshold with body effect, so a diode-stack reference could not place the sense node high enough at 1.62 V. The sense node is fed from vdd through the resistor, so vdet_ref is vdd less two gate-source drops. The hold node then rises above vdd at 13 dBm, so the bleed device is thick-oxide.

Sizing tables read the wrong capacitance
----------------------------------------
The first table script took Cgg and Cdd from the BSIM4 operating-point values, which leave out the junction and read 0.035 fF/µm of drain capacitance for nfet_g5v0d10v5. The script now takes both from the reactive current of a 1 GHz AC run, which gives 0.74 fF/µm at 0.9 V (skitra/tables/nfet_g5v0d10v5_tt.csv).

Driver figures lost the last sample
-----------------------------------
The driver bench writes its burst times with six significant digits, so the end time read back lay 22 fs after the last sample and the idle window fell outside the record. The idle window now ends at the last sample.

Planted fault that raised the output power
------------------------------------------
A first planted fault typed the pair's gate length as 5 µm. It did not fail the output-power row (`signoff run --only faults`): the tenfold gate capacitance fed 99 mW of pre-driver power through the gate-drain overlap, and the output rose to 14.2 dBm at a drain efficiency of 454 %. The planted fault is now a pair width typed as 100 µm, which gives 3.7 dBm (`signoff sim` of the driver bench on the patched pair). The case shows that drain efficiency, output power over drain-supply power, counts any power fed through from the gate drive.

Idle bench reported the wrong worst case
----------------------------------------
The first idle deck took its worst current and peak with ngspice's conditional expression inside the control loop, which kept a value from the wrong state (2.9 mA and 1.25 V, where the states listed 187 mA and 1.81 V). The deck now compares with if blocks, and reports the worst current over the legal idle states only (0.019 mA, idle_states_tt), while each state's own line keeps the rest.

Sizing tables biased the pfet's body wrongly
--------------------------------------------
The first table script tied the pfet's body to −vdd with its source at 0 V, which forward-biases the well junction. The body now sits on the source for every device, and the pfet tables were regenerated (`make tables`).

Third harmonic one code off the tuned code
------------------------------------------
At the crossing of fast transistors with high passives (ff_passive_high in benches/crossings.toml), the code one step above the tuned one gave −24.9 dBc, outside the −25 dBc limit, although its resonance lay only 1.1 % away and so within the trim's reach (`make crossings`, with the fixed MIM across the primary). A code lower removes bank capacitance and lifted the common-mode resonance to 3.70 GHz, and every recorded run showed the third harmonic worse than −27 dBc only with that resonance above 3.6 GHz or below 3.0 GHz. The fixed tank capacitance (0.105 pF across the primary) was replaced by a 10.1 µm square MIM from each drain to vss, which keeps the differential tuning and places the common-mode resonance near 3.35 GHz. At tt and code 7 the third harmonic improved on the schematic from −28.8 to −31.8 dBc for 1.5 points of drain efficiency (`signoff sim` of the driver bench, not kept). The crossing runs after the change are in doc/crossings.rst.

Output power under its design target at ss hot
----------------------------------------------
After trim, ss hot gave 10.78 dBm on the schematic against the 11 dBm design target (the limit is 10 dBm), and gives 10.96 dBm with the pair and bank extracted (trim bench, `make model-compare`, commit c0ef679, doc/runs/model_compare.txt). The budget's ideal figure there is 11.2 dBm (1.14 V, effective on-resistance 8.1 Ω, network 74 %), and switching loss on the slow edges takes the rest. A wider pair or a stronger last pre-driver stage would recover some of it but raises the pre-driver power, which is already over its target at tt (see the supply power entry), and a smaller primary would move the reflected load that the transformer's requirements fix. No change was kept. The move of the fixed MIM cost 0.07 dB here.

Trim-mode model off by a third of a code
----------------------------------------
The first trim-mode model drove the tank's transimpedance with the injector's fundamental alone and read it through the detector's curve at 1.8 GHz. Its balance crossing lay 0.29 codes (tt) to 0.68 codes (ff cold) above the transistors' (`signoff sim` of the trim bench at four corners, not kept). The injector's square-wave current puts a third harmonic of about 5 % on rfout, with a phase that differs at 1.71 and 1.89 GHz, and the detector's diode near threshold weighs the waveform's peaks. The model now sums the odd harmonics up to the fifth through the tank's AC runs up to 10 GHz, and reads the waveform through the exponential rectifier law K·ln mean(exp(v/Vx)) fitted to the detector's curve at the corner. The crossing agreed within 0.07 codes at every corner on the schematic (row trim_crossing), and agrees within 0.036 codes with the pair and bank extracted (row trim_crossing, `make model-compare`, commit c0ef679).

Detector law fitted under mismatch
----------------------------------
Without an offset term, the fit of the rectifier law ran to the edge of its Vx grid in mismatch samples (Vx from 33 to 300 mV), because the offset of vdet against vdet_ref enters every reading. The model's crossing then spread from 6.90 to 7.58 codes over 10 samples at tt (`signoff sim` of the trim bench with 10 samples, not kept). The fit now carries an offset term, and the spread is 7.27 to 7.29 codes.

Detector curve too short for trim mode
--------------------------------------
At ss hot the model put the weakest trim-mode reading at −12.04 dBm, just below the detector curve's lowest level of −12 dBm, so the trim bench failed. The detector bench now ends with a level at −18 dBm.

First drawing of the core detuned the tank
------------------------------------------
The first drawing of the pair and bank moved the zero-phase resonance at tt and code 7 from 1.800 to 1.663 GHz (−7.6 %) and the common-mode resonance to 3.27 GHz (`signoff sim` of the tank bench on the extracted core, not kept). The pair's wiring added 151 fF to vss and 49 fF to the gate on each drain, mostly the sideways coupling between neighbouring drain and source strips and their fringe onto the gate fingers, and the bank's switch nodes added about 100 fF a drain at code 7. The source and drain strips were narrowed from 0.8 to 0.4 µm with one column of contacts, the top tap moved out from under the drain bus, the solid gate bus over the rail became six straps, and the tank was re-centred with a 6.3 µm unit MIM and a smaller fixed MIM (doc/layout.md). The fixed MIM from each drain to vss is now 8.52 µm square, which puts code 7 at 1.8003 GHz on the extracted core (tank bench, tt).

Unit MIMs lost reach at ff cold
-------------------------------
With the bank's bits built of unit MIMs at the sizes of the single plates they replaced, code 13 at ff cold resonated at 1.8014 GHz, above 1.8 GHz, so the row reach_low failed (`signoff sim` of the tank bench at four corners, not kept). The kit's MIM model has a perimeter term, which many small units carry more of than one plate and which shrinks most at the low capacitance corner. The unit was resized to 6.3 µm and the fixed MIM with it (rows reach_high and reach_low in CI).

Narrow strips without the core's wiring
---------------------------------------
Between the narrowing of the strips and the setting of the layout keys, the schematic carried neither the old junction areas nor the drawn wiring, and gave −24.8 dBc with the common-mode resonance at 3.83 GHz (`signoff sim` of the driver and tank benches, not kept). The extracted wiring was carried in skitra_wires until the layout keys were set. Now skitra_wires holds only the routes outside the core (10 fF to each gate bus, 20 fF to each drain port).

Contact arrays met at the axis
------------------------------
Where the two mirrored halves' tap-ring contact arrays met on the centre axis, KLayout (ct.2) and Magic (mcon.2) found contact spacing errors. Arrays that cross the axis are now drawn once and centred on it (`signoff run signoff/core.toml --only drc,lvs`).

Planted pair fault no longer reached the simulated pair
-------------------------------------------------------
Once skitra_pair had its layout key, the planted fault that typed the pair's width as 100 µm in the schematic no longer changed the simulated netlist, and the faults check reported that no item went from pass to fail. The fault now draws the pair's fingers 1 µm wide instead of 10 µm in layout/core.py, which gives 2.9 dBm (`signoff run signoff/skitra.toml`, faults).

Pre-driver power with the drawn gate wiring
-------------------------------------------
The drawn gate bus and the fringe of the drain strips onto the gate fingers load each gate with about 150 fF more than the estimate, and the pre-driver's power in the driver bench rose from about 45 mW on the schematic to 48.0 mW at tt (`make driver-codes`, commit 7808afa). The whole driver draws 77.7 mW after trim at tt on the extracted core (`make model-compare`, commit c0ef679), against the 75 mW design target (the limit is 90 mW). No change was kept, for the reasons under the supply power entry.

Third harmonic at ff_hot_low over its design target
---------------------------------------------------
With the pair and bank extracted, the crossing ff_hot_low (ff, 85 °C, vdd 1.62 V, vdd_pa 1.14 V, low passives) gives −26.6 dBc at its tuned code 12 and −26.1 dBc at code 13, against the −27 dBc design target (the limit is −25 dBc); on the schematic it gave −27.2 dBc at code 12 (`make crossings`, doc/crossings.rst). At the hot corners the third harmonic is lowest with the common-mode resonance near 3.5 GHz, above the 3.35 GHz that the fixed MIM and kh 0.55 give, which is where tt is best. The transformer window run shows the trade at ss hot and tt: kh 0.58 (resonance 3.51 to 3.55 GHz) gives −30.6 dBc at ss hot against −30.1 dBc at kh 0.55, and −31.6 against −32.6 dBc at tt (`make kh-window`). No change was tried at ff_hot_low itself, and none was kept: the crossing sits outside the locked corners, and raising the resonance for the hot corners costs tt and moves toward the window's upper edge.

Model with a constant drain current rose with detuning
------------------------------------------------------
The first normal-mode model held the supply current constant through each half period, so the drains' fundamental was 2I/π through the tank's impedance, and an ideal switch then draws π²·Vpa/(2·Re Z1). It met the transistors within 0.12 dB at the fused code of every corner (model_err_db 0.064 to 0.118 dB, `make model-compare` on commit b9d891c, pair and bank extracted), but its output power rose by up to 1.5 dB as the tank was detuned either way, while the transistors' falls on the capacitive side by up to 1 dB (`make driver-sweep` on commit 7a013f4, extracted). Away from resonance the switches and their body diodes hold each drain at zero, so each drain stays a half-sine whose mean the winding holds at Veff, and with the tank capacitive a switch closes on a charged drain. The model now holds the drains as clamped half-sines at the tank's phase and discharges each drain's own capacitance, from the tank's common-mode resonance, at every hard closing (doc/model.rst).

Model's power above the detector's curve
----------------------------------------
The first model table against code stopped the trim bench at ff cold: at code 0 the constant-current model gave 14.13 dBm, above the detector bench's top level of 13 dBm, and the detector reading could not be taken (`make model-compare` on commit 9c36b35, pair and bank extracted). The table now leaves the reading empty above the curve, and the trim bench fails only when the fused code itself lies outside it.

High-threshold pfets too weak for the last stage
------------------------------------------------
Power-down leaves vdd across every pfet that is off, and the pre-driver's 2 × 560 µm last stage at l 0.15 leaked about 40 µA at ff, 1.98 V and 85 °C. As pfet_01v8_hvt of the same size it leaked far less, but the kit's ff hvt model gives about a third of the drive of pfet_01v8, so the gates crossed at 1.091 V at ff cold (row gate_crossing needs 1.1 V) and rose in 60 and 65 ps at ss hot and ss cold (scratch runs of the predrv bench, not kept). Every pfet that sits off with vdd across it in power-down (last stage, stage 1, tap and mode inverters, the injector's reference switch) is now pfet_01v8 at l 0.18, which keeps 0.78 of its drive at every corner and leaks about 400 times less at ff and 85 °C. Stage 1 and the tap pfets were widened and the stage-2 nfet raised from 50 to 60 µm to hold the edges. The predrv bench then gives a crossing of 1.34 to 1.63 V and rises of 56 ps at most at ss (`signoff sim` of the predrv bench at each locked corner, schematic).

Stage 2 skewed too far
----------------------
A 70 µm stage-2 nfet gave the last stage 54 ps of rise at ss but lifted the gate crossing to 1.49 V at tt, and the pre-driver and pair into the reference tank lost drain efficiency from 56.3 to 54.0 % (scratch pairref runs, not kept). The nfet is 60 µm, with a crossing of 1.44 V at tt and 55.7 % in the same run.

Detector feed switch slowed the attack
--------------------------------------
A 20 µm switch in series with each 2.8 kΩ sense feed, added so that power-down leaves no path from vdd, slowed the attack at ss hot from 4.27 to 4.51 ns against the 5 ns target (scratch runs of the detector bench, not kept). The switch is now 40 µm and the feed resistor shorter (l 1.73), so resistor and switch still make about 2.8 kΩ and the attack is 4.36 ns at ss hot (`signoff sim` of the detector bench, schematic).

Wake deck held to the carrier's step while idle
-----------------------------------------------
The first wake deck gated an always-running 1.8 GHz carrier, as the driver deck does. Its pulse corners are breakpoints, so ngspice kept a step of about 25 ps through the whole microsecond, carrier or not, and one run at tt took 12.7 minutes (scratch run with the circuit before its power-down changes, not kept). The carrier is now a counted pulse train that starts and ends with the burst, and the reference clock a counted train that ends after the edge following power-down.

Two decoupling units a supply dipped past the targets at ff cold
-----------------------------------------------------------------
With two decoupling units on each supply (225 pF of MOS capacitance a supply, 96 pF of it behind 3 Ω) and the package in the decks, the trim bench at ff cold (code 12, a scratch `signoff sim` of the tree before commit aa2fe72, schematic with the pair and bank extracted, not kept) gave excursions at the macro of −90.1 mV on vdd and −126.9 mV on vdd_pa, against design targets of ±90 mV and ±120 mV. The dips come at the burst's start and at en rising while the carrier runs, where the pre-driver's and the drains' currents step by about 30 mA each into the bonds' 0.75 nH and the board capacitor's 0.4 nH. Variants of the driver deck at ff cold and code 12 (scratch `signoff sim` runs, not kept) gave −96.9 and −128.1 mV with no damping resistor (and overshoots of +83.7 and +102.3 mV against +57.9 and +76.5 mV), and −89.5 and −124.6 mV with the damping resistor halved. The dip follows the capacitance, not the damping, so each supply now has three units (340 pF, 145 pF of it damped), which gives −68.6 and −86.4 mV there (trim bench at ff cold, CI on commit 6237e7e, doc/runs/ci_skitra.txt). The cost is area: six units hold about 84,000 µm² of gate, against the plan's 25,000 µm² for 200 pF, and MIM over the MOS capacitors is left to the drawing.

Idle current read on the bonds' ring
------------------------------------
The first driver deck with the package read idle current 6 to 12 ns after the carrier stopped and gave 0.17 mA at tt, seven times the figure with ideal supplies. The reading was the ring of the supply bonds with the decoupling (about 250 MHz, decaying with a time constant near 3 ns), averaged over less than two periods, not a current drawn at rest. The deck now runs 28 ns past the stop and reads the last 5 ns, and the figure fails when a run ends less than 25 ns after the stop. The figure is 0.013 mA at tt and 0.016 mA at ff cold, code 7 (`signoff sim` of the driver bench on the circuit of commit 37114f1, not kept).

Pre-driver gate wiring slowed the edges
---------------------------------------
The first drawing of skitra_predrv put 215 fF of wiring on each gate output, against the 10 fF that spice/skitra_wires.spice estimated for the route to the pair, and its edges were 6.8 % (rise) and 10.4 % (fall) slower than the schematic's at tt (scratch runs of the predrv bench on Magic's extraction, not kept). gp's met3 exit crossed the full met2 of the top vdd rail, and drain bands covered the whole height of the last stage's pfet fingers. The rail under the exit is now met1 only, each drain band covers only the top 2.6 µm of its fingers, and the exit is 40 µm wide, which brought gp to 180 fF. The rest is the sideways coupling between the 112 pfet fingers' strips. The edges are now 4.5 to 10 % slower than the schematic's, 59.4 ps at worst (ss hot) against the 70 ps bound of row predrv_edges.

Detector bias resistor high in pieces
-------------------------------------
The 40 µm bias resistor does not fit the detector's 36 µm height, so it is drawn as straight pieces in series. Four pieces of 10 µm gave 414 µA of detector current at tt against 440 µA (scratch extraction run, not kept), because each extra pair of heads adds about 0.9 kΩ in the kit's model. The schematic now holds four pieces of 9.25 µm (39.78 kΩ at tt against 39.82 kΩ for one 40 µm piece), drawn as they are typed.

Magic's merged netlist named inner nets by position
---------------------------------------------------
The merged extraction of the models configuration came from Magic's own `ext2spice merge`, which names each unlabelled net after its position (a_12415_2040#). The pair and the bank have no inner nets, but the pre-driver has twenty, and the benches probe inner nets of the detector (xdet.sense, xdet.hold), so the merged pre-driver could not be named as its schematic and layout/extract.py stopped. The merge now works on signoff's own extraction of each cell, which is already matched to the schematic and named as it, and merges parallel devices in layout/extract.py.

First time steps of the whole-driver runs
-----------------------------------------
With every block drawn, three of the whole-driver runs in signoff/skitra.toml stopped with "Timestep too small" at their first time steps (trimmode at ff cold and code 0, the trim bench's trimmode run at ff cold and code 12, the driver at ss hot and code 15, first `signoff run signoff/skitra.toml` of the uncommitted tree of this revision, not kept). No net of any merged cell lacks a DC path, and the same runs passed when any one cell was put back to its schematic, so the failure is a marginal Newton convergence rather than a broken net. signoff/skitra.toml now sets `rshunt=1e13`, 0.18 pA a node at 1.8 V (a few nA over the macro, against the 0.2 µA of the power-down rows), with which all three runs pass.

Trim-mode taps slowed by the drawn pre-driver at ss cold
--------------------------------------------------------
With the pre-driver drawn, the trim bench at ss cold read 26.5 mV at 1.71 GHz and 24.3 mV at 1.89 GHz at the fused code 3, where the schematic had read 27.4 and 28.6 mV, so the transistors' balance crossed at code 1.56 against the model's 3.62 and row trim_crossing failed with 2.06 codes (CI on commit 1564005, not kept). Putting the pre-driver alone back to its schematic restored 28.4 mV at 1.89 GHz, and removing the 20 fF route estimates of ip and in moved the readings by only 0.5 mV (scratch trimmode runs at ss cold, code 3, not kept). The tap NANDs (4 µm, one finger) drove the tap inverters' 40 µm of gate with the drawn wiring too slowly at ss cold, so the injected current fell with frequency, which the model does not hold. The tap NANDs are now 8 µm in two fingers, which reads 29.5 and 31.1 mV there.
