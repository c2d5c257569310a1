Design failures
===============

Each entry gives what failed, its cause and the fix. Every figure is from the schematic, at tt unless a corner is named. Figures of the design as it stands come from the recorded runs in doc/runs/ or from CI's rows, as named. Figures of a rejected variant come from scratch runs of a private copy of the block's deck, which were not kept and are marked as such.

Pre-driver last stage too weak
------------------------------
With the planned last stage of Wn 100 µm and Wp 300 µm the gate rise was 65 ps at tt (scratch runs of the predrv bench), over the 60 ps allowed at ss. The pair's gate measures 1.70 pF with its drains moving, plus 40 fF of wire, and the pfet limits the rise. 140/450 µm still gave 59 ps at ss. The last stage is now 150/560 µm with stage 2 at 50/140 µm, which gives at most 51 ps at ss and raises the pre-driver power at tt from 32 to 41 mW (predrv_corners).

Supply power over its design target
-----------------------------------
The whole driver draws 76.9 mW at tt against the 75 mW design target (the specification's limit is 90 mW), 45.4 mW of it from vdd (driver_codes_tt). Scaling the last two pre-driver stages to 0.85 brought the total to 73.2 mW (`signoff sim` of the driver and predrv benches on that variant, not kept), but the slower edges worsened the third harmonic from −26.8 to −25.8 dBc and the gate rise at ss to 57 ps, so the full-size stage was kept. The third harmonic has the thinner margin to its limit.

Third harmonic over its design target
-------------------------------------
The driver gives −26.8 dBc at tt and code 7 (driver_codes_tt) against the −27 dBc design target (the limit is −25 dBc). The common-mode resonance sits at 2.95 GHz instead of near 3.6 GHz (see the next entry), so the drains' even-harmonic half-sines see less common-mode impedance than planned. The fix is tied to the common-mode resonance and is still open.

Single-ended capacitance above its budget
-----------------------------------------
The budget was about 1.0 pF a drain. A bank half needs 7 steps of 48 fF at code 7 even with ideal switches, and a thick-oxide switch adds about 0.53 fF/µm when off, so a bit's Q of at least 15 at ss hot leaves about 0.5 pF a half at code 0. Each drain carries 1.5 pF at tt (pair, wires, injector and bank half), and accepting a bit Q of 15 would save only about 0.07 pF (scratch AC runs of the bank, not kept). The common-mode resonance falls to 2.95 GHz at code 7 (tank_reach). The fixed MIM across the primary was cut from 0.38 pF to 0.105 pF (7.1 µm square) so that code 7 resonates at 1.8 GHz, and there is no fixed single-ended MIM. A transformer with kh near 0.55 at the same 9.0 nH would put the common-mode resonance near 3.6 GHz with 1.5 pF (hand estimate from 1/(2π√(Lh(1 − kh)C)), not simulated). That changes the transformer design and is not done.

Bank reach short at ff cold
---------------------------
With a 24 fF differential LSB step, ff cold crossed 1.8 GHz at code 13.4 (scratch tank runs, not kept), only 1.6 codes from the end, because frequency goes as the inverse square root of capacitance and the steps shrink in frequency at the top. The LSB step was raised to 26 fF. The tank bench now puts 1.8 GHz between codes 2 and 13 at every corner (tank_reach, and the rows reach_high and reach_low in CI).

Injector headroom at ss
-----------------------
Small mirror devices went into triode at ss with the tail node at 0.18 V. The mirror is now 60/600 µm and the steering pair 60 µm, and the tail node sits at 0.21 V at ss (scratch DC runs of the injector, not kept). The tail is 1.98 mA there (trim_sweep_ss_cold, i_pa_ma), just under the 2 mA planned, and the trim-mode reading is still 10.8 mV at its lowest (ss hot, code 15, row trim_reading in CI).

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
The first idle deck took its worst current and peak with ngspice's conditional expression inside the control loop, which kept a value from the wrong state (2.9 mA and 1.25 V, where the states listed 187 mA and 1.81 V). The deck now compares with if blocks, and reports the worst current over the legal idle states only (0.02 mA, idle_states_tt), while each state's own line keeps the rest.

Sizing tables biased the pfet's body wrongly
--------------------------------------------
The first table script tied the pfet's body to −vdd with its source at 0 V, which forward-biases the well junction. The body now sits on the source for every device, and the pfet tables were regenerated (`make tables`).
