Transformer
===========

The transformer is a lumped model (spice/skitra_xfmr.spice) outside the drawn core. The primary is two halves of Lh = 4.5 nH/(1 + kh) each, coupled to each other at kh, so the differential primary stays at 9.0 nH for any kh. Each half couples to the 2.6 nH secondary with 1.83 nH of mutual inductance (k 0.756 across the whole primary), and series resistances give a Q of 14 at 1.8 GHz. Every inductance and resistance is scaled by the corner's lscale. The nominal coupling is kh 0.55, and the top level and the driver and tank benches take kh as a parameter.

The runs on this page predate the package model (benches/package.spice), the macro's decoupling and the secondary's own return; the supplies were ideal sources behind 0.2 Ω. With them the figures at the fused codes rise by 0.02 dB in output power after trim at every locked corner (CI on commit 6237e7e against the CI record of commit 3cf4f94), and the runs are recorded again once the whole macro is drawn. They also predate the drawing of the pre-driver, injector, detector, bank bias, decoupling and tank MIMs, which at the fused codes lowered the drain efficiency by 1.7 to 5.4 points and raised the third harmonic by 1.3 to 7.0 dB (CI on commit b149f21 against CI on commit 6237e7e, doc/datasheet.rst); these pages were not run again.

Common-mode window
------------------

In common mode each drain sees Lh·(1 − kh) to the centre tap. Together with the capacitance from each drain to vss (switch drain, bank half, injector, wires and the fixed tank MIM), this inductance places the common-mode resonance, which must stay near 2f0 so that the drains' even harmonics see a high impedance. The third harmonic at the load worsens when the resonance moves either way from its best place, so the transformer's requirement is a window:

.. list-table::
   :header-rows: 1

   * - quantity
     - window
     - nominal
   * - Lh·(1 − kh), each drain to the tap
     - 1.2 to 1.5 nH
     - 1.31 nH
   * - kh at 9.0 nH differential
     - 0.50 to 0.58
     - 0.55

The fixed tank capacitance is an 8.52 × 8.52 µm MIM from each drain to vss (xcsep and xcsen in spice/skitra_core.spice), sized on the extracted pair and bank (10.1 µm on the schematic before the core was drawn). The first version of these notes recorded a 0.105 pF MIM across the primary instead. With it the common-mode resonance lay at 3.58 GHz at tt code 7, and ff_passive_high gave −24.9 dBc at code 4, one code below its tuned code, with the resonance at 3.70 GHz (schematic, `make kh-window` and `make crossings` as recorded in commit 774559b). From each drain to vss the fixed capacitance leaves the differential tank nearly as it was and adds about 0.2 pF to each drain in common mode, which moves the resonance down to 3.36 GHz at tt code 7, where the third harmonic is lowest (pair and bank extracted).

The common-mode resonance at kh 0.55 and the tuned code of each corner (the code whose zero-phase resonance lies nearest 1.8 GHz) is given below. The common-mode resonance is the magnitude peak of the impedance with both drains driven together. The differential tank does not depend on kh.

.. list-table::
   :header-rows: 1

   * - corner
     - tuned code
     - zero-phase error
     - common-mode resonance
   * - tt
     - 7
     - +0.02 %
     - 3.36 GHz
   * - ss hot
     - 3
     - +0.49 %
     - 3.39 GHz
   * - ss cold
     - 3
     - +0.69 %
     - 3.39 GHz
   * - ff cold
     - 12
     - +0.26 %
     - 3.35 GHz

Source: tank bench at every code with the pair and bank extracted and the rest schematic, `make kh-window`, commit efca497 (doc/runs/kh_window.txt).

Inside and outside the window
-----------------------------

The driver bench was run at the tuned code of tt, ss hot and ff cold with kh from 0.4 to 0.7, and the tank bench at the same code gives the common-mode resonance for each kh.

.. list-table::
   :header-rows: 1

   * - corner, code
     - kh
     - Lh·(1 − kh)
     - common-mode resonance
     - output power
     - drain efficiency
     - third harmonic
     - peak drain voltage
   * - tt, 7
     - 0.40
     - 1.93 nH
     - 2.77 GHz
     - 11.66 dBm
     - 46.3 %
     - −23.1 dBc
     - 3.75 V
   * -
     - 0.45
     - 1.71 nH
     - 2.94 GHz
     - 11.74 dBm
     - 48.1 %
     - −25.0 dBc
     - 3.73 V
   * -
     - 0.50
     - 1.50 nH
     - 3.14 GHz
     - 11.81 dBm
     - 50.1 %
     - −28.1 dBc
     - 3.70 V
   * -
     - 0.55
     - 1.31 nH
     - 3.36 GHz
     - 11.87 dBm
     - 51.7 %
     - −32.6 dBc
     - 3.69 V
   * -
     - 0.58
     - 1.20 nH
     - 3.51 GHz
     - 11.88 dBm
     - 52.1 %
     - −31.6 dBc
     - 3.68 V
   * -
     - 0.62
     - 1.06 nH
     - 3.74 GHz
     - 11.86 dBm
     - 51.1 %
     - −25.9 dBc
     - 3.67 V
   * -
     - 0.70
     - 0.79 nH
     - 4.32 GHz
     - 11.59 dBm
     - 41.7 %
     - −17.8 dBc
     - 3.65 V
   * - ss hot, 3
     - 0.40
     - 1.93 nH
     - 2.79 GHz
     - 10.73 dBm
     - 47.4 %
     - −22.5 dBc
     - 3.11 V
   * -
     - 0.45
     - 1.71 nH
     - 2.97 GHz
     - 10.82 dBm
     - 49.3 %
     - −24.1 dBc
     - 3.10 V
   * -
     - 0.50
     - 1.50 nH
     - 3.17 GHz
     - 10.90 dBm
     - 51.2 %
     - −26.5 dBc
     - 3.12 V
   * -
     - 0.55
     - 1.31 nH
     - 3.39 GHz
     - 10.96 dBm
     - 52.7 %
     - −30.1 dBc
     - 3.13 V
   * -
     - 0.58
     - 1.20 nH
     - 3.55 GHz
     - 10.96 dBm
     - 52.8 %
     - −30.6 dBc
     - 3.15 V
   * -
     - 0.62
     - 1.06 nH
     - 3.78 GHz
     - 10.90 dBm
     - 51.2 %
     - −26.5 dBc
     - 3.17 V
   * -
     - 0.70
     - 0.79 nH
     - 4.36 GHz
     - 10.47 dBm
     - 41.6 %
     - −18.8 dBc
     - 3.12 V
   * - ff cold, 12
     - 0.40
     - 1.93 nH
     - 2.76 GHz
     - 12.47 dBm
     - 44.3 %
     - −24.8 dBc
     - 4.32 V
   * -
     - 0.45
     - 1.71 nH
     - 2.93 GHz
     - 12.53 dBm
     - 46.2 %
     - −27.3 dBc
     - 4.31 V
   * -
     - 0.50
     - 1.50 nH
     - 3.13 GHz
     - 12.60 dBm
     - 48.2 %
     - −32.4 dBc
     - 4.30 V
   * -
     - 0.55
     - 1.31 nH
     - 3.35 GHz
     - 12.65 dBm
     - 50.1 %
     - −50.6 dBc
     - 4.29 V
   * -
     - 0.58
     - 1.20 nH
     - 3.50 GHz
     - 12.66 dBm
     - 50.7 %
     - −33.5 dBc
     - 4.28 V
   * -
     - 0.62
     - 1.06 nH
     - 3.73 GHz
     - 12.67 dBm
     - 50.1 %
     - −25.5 dBc
     - 4.27 V
   * -
     - 0.70
     - 0.79 nH
     - 4.30 GHz
     - 12.51 dBm
     - 40.9 %
     - −17.1 dBc
     - 4.24 V

Source: driver and tank benches with the pair and bank extracted and the rest schematic, `make kh-window`, commit efca497 (doc/runs/kh_window.txt). Lh·(1 − kh) is given at lscale 1.

Across the window the output power moves by less than 0.1 dB, the drain efficiency stays between 48.2 and 52.8 %, and the peak drain voltage moves by less than 0.03 V. The third harmonic is the figure that the window protects. At the nominal kh 0.55 it is −32.6 dBc at tt and −30.1 dBc at ss hot. The −50.6 dBc at ff cold is a narrow null and should not be read as margin. At ss hot the lowest third harmonic lies higher in kh (−30.6 dBc at kh 0.58, resonance 3.55 GHz) than at tt and ff cold.

The lower edge of the window is the thinner one. At kh 0.50 the third harmonic is −26.5 dBc at ss hot, 1.5 dB inside the −25 dBc limit and outside the −27 dBc design target, and −28.1 dBc at tt. Interpolated linearly between the recorded points, the limit is reached at kh 0.47 at ss hot and 0.45 at tt, and the design target at kh 0.51 at ss hot. A code one step above the tuned one lowers the common-mode resonance by 0.04 to 0.07 GHz (doc/crossings.rst), about as much as 0.01 less kh, so a trim that lands one code high moves the design toward this edge.

At the upper edge (kh 0.58) the third harmonic is −30.6 to −33.5 dBc. It rises steeply above the window, reaches the design target at kh 0.61 to 0.615 and the limit at kh 0.62 to 0.64 (−25.5 dBc at ff cold at kh 0.62).

Outside the window both sides cost the third harmonic and the drain efficiency. At kh 0.40 the third harmonic is −22.5 to −24.8 dBc, outside the limit at all three corners, and the drain efficiency falls by 5.3 to 5.8 points from kh 0.55. At kh 0.70 the third harmonic reaches −17.1 to −18.8 dBc, the drain efficiency falls to 40.9 to 41.7 %, and the output power at ss hot drops to 10.47 dBm, 0.47 dB above its limit.
