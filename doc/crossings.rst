Crossing runs
=============

The locked corners pair slow transistors with high passives, low supplies and a long transformer, and fast transistors with the opposite. The specification's ranges also allow the crossings, so each block's shortest bench is run once at each of them before the corners count as closed. Slow and cold is the locked corner ss cold and runs in CI. The other crossings are defined in benches/crossings.toml, which includes signoff/skitra.toml and is kept outside signoff/ so that CI does not run it. `make crossings` runs them and writes the printout and its summary to doc/runs/crossings.txt.

The runs on this page predate the package model (benches/package.spice), the macro's decoupling and the secondary's own return; the supplies were ideal sources behind 0.2 Ω. With them the figures at the fused codes rise by 0.02 dB in output power after trim at every locked corner (CI on commit 6237e7e against the CI record of commit 3cf4f94), and the runs are recorded again once the whole macro is drawn. They also predate the drawing of the pre-driver, injector, detector, bank bias, decoupling and tank MIMs, which at the fused codes lowered the drain efficiency by 1.7 to 5.4 points and raised the third harmonic by 1.3 to 7.0 dB (CI on commit b149f21 against CI on commit 6237e7e, doc/datasheet.rst); these pages were not run again.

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

Every figure below comes from `make crossings` on commit efca497 (doc/runs/crossings.txt), with the pair and bank simulated from their extracted layout and the other blocks from their schematic. The locked corners are run in the same way for comparison.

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
     - 1.953, 1.653 GHz
     - 7, +0.02 %
     - 3.36 GHz
     - 11.87 dBm
     - 51.7 %
     - −32.6 dBc
     - −30.4 dBc (code 8)
     - 3.69 V
     - 1.10 V
   * - ss_hot
     - 1.844, 1.536 GHz
     - 3, +0.49 %
     - 3.39 GHz
     - 10.96 dBm
     - 52.7 %
     - −30.1 dBc
     - −28.2 dBc (code 4)
     - 3.13 V
     - 0.96 V
   * - ss_cold
     - 1.848, 1.537 GHz
     - 3, +0.69 %
     - 3.39 GHz
     - 11.24 dBm
     - 55.6 %
     - −30.8 dBc
     - −28.8 dBc (code 4)
     - 3.27 V
     - 0.94 V
   * - ff_cold
     - 2.074, 1.784 GHz
     - 12, +0.26 %
     - 3.35 GHz
     - 12.65 dBm
     - 50.1 %
     - −50.6 dBc
     - −38.4 dBc (code 11)
     - 4.29 V
     - −0.13 V
   * - ff_hot_low
     - 2.066, 1.782 GHz
     - 12, +0.12 %
     - 3.35 GHz
     - 11.06 dBm
     - 49.7 %
     - −26.6 dBc
     - −26.1 dBc (code 13)
     - 3.13 V
     - −0.13 V
   * - ss_passive_low
     - 2.039, 1.768 GHz
     - 11, +0.52 %
     - 3.37 GHz
     - 10.89 dBm
     - 49.1 %
     - −27.8 dBc
     - −27.0 dBc (code 12)
     - 3.06 V
     - −0.13 V
   * - ff_passive_high
     - 1.874, 1.547 GHz
     - 4, −0.01 %
     - 3.37 GHz
     - 12.62 dBm
     - 52.3 %
     - −44.0 dBc
     - −32.7 dBc (code 3)
     - 4.36 V
     - 1.17 V

At every crossing codes 2 and 13 straddle 1.8 GHz, and at the tuned code and both neighbours the driver meets each of its limits (at least 10 dBm, at least 30 % drain efficiency, at most −25 dBc, at most 5.0 V, MSB node above −0.3 V). The crossings with passives against transistors move the tuned code furthest, to 11 with slow transistors and to 4 with fast ones.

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
     - 1.21 V
     - 46.9 ps
     - 35.9 mW
     - 0.399 V
     - 1.24 V
     - 29.4 mV
     - 6.8 mV
   * - ss_passive_low
     - 1.31 V
     - 51.6 ps
     - 33.8 mW
     - 0.377 V
     - 1.40 V
     - 22.3 mV
     - 5.4 mV
   * - ff_passive_high
     - 1.59 V
     - 33.8 ps
     - 52.9 mW
     - 0.430 V
     - 1.40 V
     - 38.0 mV
     - 4.4 mV

Every block works at every crossing and meets its rows (gate crossing at least 1.1 V, detector rise at least 0.3 V and device voltages at most 1.8 V, trim-mode reading at least 5 mV with the gates at most 0.3 V). The gate crossing is lowest at ff_hot_low, 0.11 V above its row. The printout of the detector bench stops before rise_v, so the summary takes the rise as vdet at 12 dBm less vdet at 4 dBm, as the bench computes it.

Margins
-------

The third harmonic at the neighbouring codes is the thinnest figure, and its worst case lies at the hot corners on the high-code side. At ff_hot_low it misses the −27 dBc design target at the tuned code 12 (−26.6 dBc) and at code 13 (it is −27.1 dBc at code 11), and is worst at code 13 (resonance −1.03 %, common-mode resonance 3.31 GHz) at −26.1 dBc, 1.1 dB inside the limit. At ss_passive_low code 12 and ss hot code 4 it is −27.0 and −28.2 dBc. One code up adds bank capacitance to each drain and lowers the common-mode resonance by 0.04 to 0.07 GHz, so a trim that lands one code high moves toward the lower edge of the transformer's window (doc/transformer.rst). At 85 °C the third harmonic improves as the common-mode resonance rises (−28.2, −30.1 and −31.1 dBc at 3.33, 3.39 and 3.46 GHz at ss hot, codes 4, 3 and 2), while at tt it is lowest at the tuned code and one below.

The finding of the first crossing runs, −24.9 dBc at ff_passive_high code 4 with the fixed MIM across the primary (schematic, `make crossings` as recorded in commit 774559b), is closed by the MIM from each drain to vss: the same code is now the tuned code and gives −44.0 dBc with the common-mode resonance at 3.37 GHz. The nulls below −40 dBc at ff_cold code 12 and ff_passive_high code 4 are narrow and should not be read as margin.

Against the design targets, the output power at ss_passive_low (10.86 to 10.91 dBm over the tuned code and its neighbours) and ss hot (10.91 to 11.00 dBm) falls short of 11 dBm, since both have slow switches at 85 °C and 1.14 V. The whole-run drain peak at ff_passive_high is 4.36 V at the tuned code, inside the 4.4 V design target, and 4.42 V at code 3, just above it, which leaves 0.58 V to the 5.0 V limit. The supply power there is 93.2 mW, where the specification sets no bound.

The previous recording of these runs, on the schematic before the pair and bank were drawn (commit b0eeb6c), gave the same verdicts: every block met its rows at every crossing, and the thinnest figure was −26.7 dBc at ff_hot_low code 13.
