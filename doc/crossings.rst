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

The tank bench runs at every code, and the tuned code is the one whose zero-phase resonance lies nearest 1.8 GHz. The driver bench runs at the tuned code and at the codes on either side of it, which a trim residual within the ±3 % resonance limit can reach.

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
     - 7, −0.02 %
     - 3.58 GHz
     - 11.86 dBm
     - 50.0 %
     - −28.8 dBc
     - −26.1 dBc (code 6)
     - 3.77 V
     - 1.07 V
   * - ss_hot
     - 1.824, 1.529 GHz
     - 3, −0.59 %
     - 3.63 GHz
     - 10.85 dBm
     - 48.2 %
     - −28.9 dBc
     - −26.6 dBc (code 2)
     - 3.14 V
     - 0.97 V
   * - ss_cold
     - 1.832, 1.532 GHz
     - 3, −0.17 %
     - 3.64 GHz
     - 11.18 dBm
     - 51.2 %
     - −28.5 dBc
     - −25.8 dBc (code 2)
     - 3.32 V
     - 0.95 V
   * - ff_cold
     - 2.108, 1.794 GHz
     - 13, −0.34 %
     - 3.51 GHz
     - 12.66 dBm
     - 50.0 %
     - −32.7 dBc
     - −29.1 dBc (code 12)
     - 4.36 V
     - −0.12 V
   * - ff_hot_low
     - 2.091, 1.788 GHz
     - 12, +0.55 %
     - 3.55 GHz
     - 11.09 dBm
     - 49.2 %
     - −27.2 dBc
     - −26.0 dBc (code 11)
     - 3.20 V
     - −0.12 V
   * - ss_passive_low
     - 2.023, 1.755 GHz
     - 11, −0.22 %
     - 3.52 GHz
     - 10.84 dBm
     - 46.4 %
     - −28.9 dBc
     - −28.3 dBc (code 10)
     - 3.08 V
     - −0.12 V
   * - ff_passive_high
     - 1.898, 1.558 GHz
     - 5, −0.92 %
     - 3.61 GHz
     - 12.62 dBm
     - 51.5 %
     - −28.8 dBc
     - −24.9 dBc (code 4)
     - 4.44 V
     - 1.14 V

At every crossing codes 2 and 13 straddle 1.8 GHz, and at the tuned code the driver meets each of its limits (at least 10 dBm, at most −25 dBc, at most 5.0 V, MSB node above −0.3 V). The crossings with passives against transistors move the tuned code furthest, to 11 with slow transistors and to 5 with fast ones.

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
     - 27.2 mV
     - 5.6 mV
   * - ss_passive_low
     - 1.31 V
     - 50.9 ps
     - 32.6 mW
     - 0.377 V
     - 1.40 V
     - 21.0 mV
     - 4.5 mV
   * - ff_passive_high
     - 1.58 V
     - 35.8 ps
     - 51.0 mW
     - 0.430 V
     - 1.40 V
     - 38.3 mV
     - 3.7 mV

Every block works at every crossing and meets its rows (gate crossing at least 1.1 V, detector rise at least 0.3 V and device voltages at most 1.8 V, trim-mode reading at least 5 mV with the gates at most 0.3 V). The gate crossing is lowest at ff_hot_low, 0.10 V above its row.

Margins
-------

The third harmonic at the code on the high-frequency side of the tuned one is the thinnest figure. At ff_passive_high code 4 (resonance +1.10 %) it is −24.9 dBc, 0.1 dB outside the limit, and at tt and the slow locked corners it is −25.8 to −26.6 dBc. That code lies within the ±3 % resonance limit, so a trim that picks it would pass the resonance row and fail the third harmonic. Going one code down removes bank capacitance from each drain, and the common-mode resonance rises with it (3.70 GHz at ff_passive_high code 4, 3.71 and 3.73 GHz at code 2 at ss hot and ss cold). In every run recorded here and in `make kh-window`, the third harmonic is worse than −27 dBc only where the common-mode resonance lies above 3.6 GHz or below 3.0 GHz.

Against the design targets, the output power at ss_passive_low (10.84 dBm) falls short of 11 dBm as it does at ss hot (10.85 dBm), since both have slow switches at 85 °C and 1.14 V. The whole-run drain peak at ff_passive_high is 4.44 V against the 4.4 V design target, 0.56 V inside the limit. It falls by about 0.06 V a code toward higher codes (4.50 V at code 4, 4.38 V at code 6), and the cause is not isolated further. The supply power there is 90.0 mW, where the specification sets no bound.
