Crossing runs
=============

The locked corners pair slow transistors with high passives, low supplies and a long transformer, and fast transistors with the opposite. The specification's ranges also allow the crossings, so each block's shortest bench is run once at each of them before the corners count as closed. Slow and cold is the locked corner ss cold and runs in CI. The other crossings are defined in benches/crossings.toml, which includes signoff/skitra.toml and is kept outside signoff/ so that CI does not run it. `make crossings` runs them and writes the printout and its summary to doc/runs/crossings.txt.

.. list-table::
   :header-rows: 1

   * - corner
     - process
     - temperature
     - vdd
     - vdd_pa
     - res and cap
     - lscale
   * - ss_cold (locked, in CI)
     - ss
     - −20 °C
     - 1.62 V
     - 1.14 V
     - high
     - 1.05
   * - ff_hot_low
     - ff
     - 85 °C
     - 1.62 V
     - 1.14 V
     - low
     - 0.95
   * - ss_passive_low
     - ss
     - 85 °C
     - 1.62 V
     - 1.14 V
     - low
     - 0.95
   * - ff_passive_high
     - ff
     - −20 °C
     - 1.98 V
     - 1.26 V
     - high
     - 1.05

Every figure below is from the schematic, from `make crossings` (doc/runs/crossings.txt). The locked corners are run in the same way for comparison.

Bank reach and driver at the tuned code
---------------------------------------

The tank bench runs at every code, and the tuned code is the one whose zero-phase resonance lies nearest 1.8 GHz. The driver bench runs at the tuned code and at the codes on either side of it, which a trim residual within the ±3 % resonance limit can reach. The last third-harmonic column gives the worse of the two neighbours.

.. list-table::
   :header-rows: 1

   * - corner
     - resonance at codes 2 and 13
     - tuned code, error
     - common-mode resonance
     - output power
     - drain efficiency
     - third harmonic
     - third harmonic, worse neighbour
     - peak drain voltage
     - lowest MSB node
   * - tt
     - 1.957, 1.652 GHz
     - 7, −0.01 %
     - 3.36 GHz
     - 11.78 dBm
     - 48.5 %
     - −31.8 dBc
     - −31.1 dBc (code 6)
     - 3.69 V
     - 1.10 V
   * - ss_hot
     - 1.825, 1.530 GHz
     - 3, −0.53 %
     - 3.35 GHz
     - 10.78 dBm
     - 47.0 %
     - −28.9 dBc
     - −27.7 dBc (code 4)
     - 3.09 V
     - 0.98 V
   * - ss_cold
     - 1.834, 1.532 GHz
     - 3, −0.11 %
     - 3.36 GHz
     - 11.10 dBm
     - 49.9 %
     - −29.6 dBc
     - −28.4 dBc (code 4)
     - 3.25 V
     - 0.96 V
   * - ff_cold
     - 2.107, 1.793 GHz
     - 13, −0.38 %
     - 3.33 GHz
     - 12.60 dBm
     - 47.8 %
     - −52.5 dBc
     - −39.8 dBc (code 14)
     - 4.28 V
     - −0.12 V
   * - ff_hot_low
     - 2.090, 1.788 GHz
     - 12, +0.51 %
     - 3.36 GHz
     - 11.03 dBm
     - 48.2 %
     - −27.2 dBc
     - −26.7 dBc (code 13)
     - 3.15 V
     - −0.12 V
   * - ss_passive_low
     - 2.022, 1.754 GHz
     - 11, −0.26 %
     - 3.34 GHz
     - 10.78 dBm
     - 45.3 %
     - −27.8 dBc
     - −27.1 dBc (code 12)
     - 3.03 V
     - −0.13 V
   * - ff_passive_high
     - 1.899, 1.558 GHz
     - 5, −0.86 %
     - 3.34 GHz
     - 12.54 dBm
     - 48.8 %
     - −51.3 dBc
     - −34.2 dBc (code 4)
     - 4.34 V
     - 1.15 V

At every crossing codes 2 and 13 straddle 1.8 GHz, and at the tuned code and both neighbours the driver meets each of its limits (at least 10 dBm, at least 30 % drain efficiency, at most −25 dBc, at most 5.0 V, MSB node above −0.3 V). The crossings with passives against transistors move the tuned code furthest, to 11 with slow transistors and to 5 with fast ones.

Pre-driver, detector and trim mode
----------------------------------

.. list-table::
   :header-rows: 1

   * - corner
     - gate crossing
     - slowest gate edge, 20 to 80 %
     - pre-driver power
     - vdet rise, 4 to 12 dBm
     - largest 1.8 V device voltage at 13 dBm
     - lowest trim-mode reading, codes 0, 7, 15
     - highest pair gate in trim mode
   * - ff_hot_low
     - 1.20 V
     - 47.6 ps
     - 34.6 mW
     - 0.399 V
     - 1.24 V
     - 27.3 mV
     - 6.0 mV
   * - ss_passive_low
     - 1.31 V
     - 50.9 ps
     - 32.6 mW
     - 0.377 V
     - 1.40 V
     - 21.1 mV
     - 4.6 mV
   * - ff_passive_high
     - 1.58 V
     - 35.8 ps
     - 51.0 mW
     - 0.430 V
     - 1.40 V
     - 38.4 mV
     - 3.8 mV

Every block works at every crossing and meets its rows (gate crossing at least 1.1 V, detector rise at least 0.3 V and device voltages at most 1.8 V, trim-mode reading at least 5 mV with the gates at most 0.3 V). The gate crossing is lowest at ff_hot_low, 0.10 V above its row. The printout of the detector bench stops before rise_v, so the summary takes the rise as vdet at 12 dBm less vdet at 4 dBm, as the bench computes it.

Margins
-------

The third harmonic at the neighbouring codes is the thinnest figure, and its worst case lies at the hot corners on the high-code side. At ff_hot_low code 13 (resonance −0.69 %, common-mode resonance 3.32 GHz) it is −26.7 dBc, 1.7 dB inside the limit and outside the −27 dBc design target. At ss_passive_low code 12 and ss hot code 4 it is −27.1 and −27.7 dBc. One code up adds bank capacitance to each drain and lowers the common-mode resonance by 0.04 to 0.07 GHz, so a trim that lands one code high moves toward the lower edge of the transformer's window (doc/transformer.rst). At 85 °C the third harmonic improves as the common-mode resonance rises (−27.7, −28.9 and −29.5 dBc at 3.29, 3.35 and 3.42 GHz at ss hot), while at tt it is lowest at the tuned code.

The finding of the first crossing runs, −24.9 dBc at ff_passive_high code 4 with the fixed MIM across the primary (schematic, `make crossings` as recorded in commit 774559b), is closed by the MIM from each drain to vss: the same code now gives −34.2 dBc with the common-mode resonance at 3.41 GHz. The nulls near −52 dBc at ff_cold code 13 and ff_passive_high code 5 are narrow and should not be read as margin.

Against the design targets, the output power at ss_passive_low and ss hot (10.78 dBm each, 10.74 dBm one code up) falls short of 11 dBm, since both have slow switches at 85 °C and 1.14 V. The whole-run drain peak at ff_passive_high is 4.34 V at the tuned code and 4.39 V at code 4, inside the 4.4 V design target, and the supply power there is 91.9 mW, where the specification sets no bound.
