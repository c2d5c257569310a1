Transformer
===========

The transformer is a lumped model (spice/skitra_xfmr.spice) outside the drawn core. The primary is two halves of Lh = 4.5 nH/(1 + kh) each, coupled to each other at kh, so the differential primary stays at 9.0 nH for any kh. Each half couples to the 2.6 nH secondary with 1.83 nH of mutual inductance (k 0.756 across the whole primary), and series resistances give a Q of 14 at 1.8 GHz. Every inductance and resistance is scaled by the corner's lscale. The nominal coupling is kh 0.55, and the top level and the driver and tank benches take kh as a parameter.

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

The fixed tank capacitance is a 10.1 × 10.1 µm MIM from each drain to vss (xcsep and xcsen in spice/skitra.spice). The first version of these notes recorded a 0.105 pF MIM across the primary instead. With it the common-mode resonance lay at 3.58 GHz at tt code 7, and ff_passive_high gave −24.9 dBc at code 4, one code below its tuned code, with the resonance at 3.70 GHz (schematic, `make kh-window` and `make crossings` as recorded in commit 774559b). From each drain to vss the fixed capacitance leaves the differential tank nearly as it was and adds about 0.2 pF to each drain in common mode, which moves the resonance down to 3.36 GHz at tt code 7, where the third harmonic is lowest.

The common-mode resonance at kh 0.55 and the tuned code of each corner (the code whose zero-phase resonance lies nearest 1.8 GHz) is given below. The common-mode resonance is the magnitude peak of the impedance with both drains driven together. The differential tank does not depend on kh.

.. list-table::
   :header-rows: 1

   * - corner
     - tuned code
     - zero-phase error
     - common-mode resonance
   * - tt
     - 7
     - −0.01 %
     - 3.36 GHz
   * - ss hot
     - 3
     - −0.53 %
     - 3.35 GHz
   * - ss cold
     - 3
     - −0.11 %
     - 3.36 GHz
   * - ff cold
     - 13
     - −0.38 %
     - 3.33 GHz

Source: schematic, tank bench at every code, `make kh-window` (doc/runs/kh_window.txt).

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
     - 2.76 GHz
     - 11.61 dBm
     - 44.4 %
     - −23.6 dBc
     - 3.75 V
   * -
     - 0.45
     - 1.71 nH
     - 2.93 GHz
     - 11.67 dBm
     - 45.9 %
     - −25.6 dBc
     - 3.73 V
   * -
     - 0.50
     - 1.50 nH
     - 3.13 GHz
     - 11.74 dBm
     - 47.4 %
     - −28.6 dBc
     - 3.71 V
   * -
     - 0.55
     - 1.31 nH
     - 3.36 GHz
     - 11.78 dBm
     - 48.5 %
     - −31.8 dBc
     - 3.69 V
   * -
     - 0.58
     - 1.20 nH
     - 3.51 GHz
     - 11.79 dBm
     - 48.6 %
     - −30.1 dBc
     - 3.68 V
   * -
     - 0.62
     - 1.06 nH
     - 3.74 GHz
     - 11.78 dBm
     - 47.4 %
     - −25.1 dBc
     - 3.67 V
   * -
     - 0.70
     - 0.79 nH
     - 4.32 GHz
     - 11.52 dBm
     - 39.1 %
     - −17.6 dBc
     - 3.64 V
   * - ss hot, 3
     - 0.40
     - 1.93 nH
     - 2.75 GHz
     - 10.59 dBm
     - 43.4 %
     - −22.8 dBc
     - 3.11 V
   * -
     - 0.45
     - 1.71 nH
     - 2.93 GHz
     - 10.66 dBm
     - 44.7 %
     - −24.2 dBc
     - 3.08 V
   * -
     - 0.50
     - 1.50 nH
     - 3.13 GHz
     - 10.73 dBm
     - 46.1 %
     - −26.3 dBc
     - 3.08 V
   * -
     - 0.55
     - 1.31 nH
     - 3.35 GHz
     - 10.78 dBm
     - 47.0 %
     - −28.9 dBc
     - 3.09 V
   * -
     - 0.58
     - 1.20 nH
     - 3.51 GHz
     - 10.79 dBm
     - 47.0 %
     - −29.2 dBc
     - 3.08 V
   * -
     - 0.62
     - 1.06 nH
     - 3.74 GHz
     - 10.74 dBm
     - 45.8 %
     - −26.3 dBc
     - 3.10 V
   * -
     - 0.70
     - 0.79 nH
     - 4.32 GHz
     - 10.37 dBm
     - 38.5 %
     - −19.3 dBc
     - 3.07 V
   * - ff cold, 13
     - 0.40
     - 1.93 nH
     - 2.74 GHz
     - 12.43 dBm
     - 42.5 %
     - −24.7 dBc
     - 4.32 V
   * -
     - 0.45
     - 1.71 nH
     - 2.91 GHz
     - 12.49 dBm
     - 44.2 %
     - −27.2 dBc
     - 4.31 V
   * -
     - 0.50
     - 1.50 nH
     - 3.11 GHz
     - 12.55 dBm
     - 46.1 %
     - −32.0 dBc
     - 4.30 V
   * -
     - 0.55
     - 1.31 nH
     - 3.33 GHz
     - 12.60 dBm
     - 47.8 %
     - −52.5 dBc
     - 4.28 V
   * -
     - 0.58
     - 1.20 nH
     - 3.48 GHz
     - 12.62 dBm
     - 48.4 %
     - −34.5 dBc
     - 4.27 V
   * -
     - 0.62
     - 1.06 nH
     - 3.70 GHz
     - 12.63 dBm
     - 47.9 %
     - −26.0 dBc
     - 4.26 V
   * -
     - 0.70
     - 0.79 nH
     - 4.27 GHz
     - 12.49 dBm
     - 39.8 %
     - −17.4 dBc
     - 4.23 V

Source: schematic, driver and tank benches, `make kh-window` (doc/runs/kh_window.txt). Lh·(1 − kh) is given at lscale 1.

Across the window the output power moves by less than 0.1 dB, the drain efficiency stays between 46.1 and 48.6 %, and the peak drain voltage moves by less than 0.03 V. The third harmonic is the figure that the window protects. At the nominal kh 0.55 it is −31.8 dBc at tt and −28.9 dBc at ss hot. The −52.5 dBc at ff cold is a narrow null and should not be read as margin. At ss hot the lowest third harmonic lies higher in kh (−29.2 dBc at kh 0.58, resonance 3.51 GHz) than at tt and ff cold.

The lower edge of the window is now the thinner one. At kh 0.50 the third harmonic is −26.3 dBc at ss hot, 1.3 dB inside the −25 dBc limit and outside the −27 dBc design target, and −28.6 dBc at tt. Interpolated linearly between the recorded points, the limit is reached at kh 0.47 at ss hot and 0.435 at tt, and the design target at kh 0.51 at ss hot. A code one step above the tuned one lowers the common-mode resonance by 0.04 to 0.07 GHz (doc/crossings.rst), about as much as 0.01 less kh, so a trim that lands one code high moves the design toward this edge.

At the upper edge (kh 0.58) the third harmonic is −29.2 to −34.5 dBc. It rises steeply above the window and reaches the limit at kh 0.62 to 0.635 (−25.1 dBc at tt at kh 0.62), and the design target at kh 0.605 to 0.615.

Outside the window both sides cost the third harmonic and the drain efficiency. At kh 0.40 the third harmonic is −22.8 to −24.7 dBc, outside the limit at all three corners, and the drain efficiency falls by 3.6 to 5.3 points from kh 0.55. At kh 0.70 the third harmonic reaches −17.4 to −19.3 dBc, the drain efficiency falls to 38.5 to 39.8 %, and the output power at ss hot drops to 10.37 dBm, 0.37 dB above its limit.
