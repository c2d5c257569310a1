Transformer
===========

The transformer is a lumped model (spice/skitra_xfmr.spice) outside the drawn core. The primary is two halves of Lh = 4.5 nH/(1 + kh) each, coupled to each other at kh, so the differential primary stays at 9.0 nH for any kh. Each half couples to the 2.6 nH secondary with 1.83 nH of mutual inductance (k 0.756 across the whole primary), and series resistances give a Q of 14 at 1.8 GHz. Every inductance and resistance is scaled by the corner's lscale. The nominal coupling is kh 0.55, and the top level and the driver and tank benches take kh as a parameter.

Common-mode window
------------------

In common mode each drain sees Lh·(1 − kh) to the centre tap. With the 1.5 pF that each drain carries, this inductance places the common-mode resonance, which must stay near 2f0 so that the drains' even harmonics see a high impedance. The resonance has a Q near 8, so a coupling above the window is as harmful as one below it. The transformer's requirement is therefore a window:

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

The common-mode resonance at kh 0.55 and the tuned code of each corner (the code whose zero-phase resonance lies nearest 1.8 GHz) is given below. The common-mode resonance is the magnitude peak of the impedance with both drains driven together. The differential tank does not depend on kh.

.. list-table::
   :header-rows: 1

   * - corner
     - tuned code
     - zero-phase error
     - common-mode resonance
   * - tt
     - 7
     - −0.02 %
     - 3.58 GHz
   * - ss hot
     - 3
     - −0.59 %
     - 3.63 GHz
   * - ss cold
     - 3
     - −0.17 %
     - 3.64 GHz
   * - ff cold
     - 13
     - −0.34 %
     - 3.51 GHz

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
     - 2.95 GHz
     - 11.76 dBm
     - 47.6 %
     - −26.8 dBc
     - 3.82 V
   * -
     - 0.45
     - 1.71 nH
     - 3.13 GHz
     - 11.81 dBm
     - 48.9 %
     - −29.9 dBc
     - 3.80 V
   * -
     - 0.50
     - 1.50 nH
     - 3.34 GHz
     - 11.85 dBm
     - 50.0 %
     - −32.8 dBc
     - 3.78 V
   * -
     - 0.55
     - 1.31 nH
     - 3.58 GHz
     - 11.86 dBm
     - 50.0 %
     - −28.8 dBc
     - 3.77 V
   * -
     - 0.58
     - 1.20 nH
     - 3.75 GHz
     - 11.84 dBm
     - 49.1 %
     - −25.3 dBc
     - 3.76 V
   * -
     - 0.62
     - 1.06 nH
     - 3.99 GHz
     - 11.78 dBm
     - 46.4 %
     - −21.4 dBc
     - 3.75 V
   * -
     - 0.70
     - 0.79 nH
     - 4.61 GHz
     - 11.42 dBm
     - 36.6 %
     - −15.8 dBc
     - 3.70 V
   * - ss hot, 3
     - 0.40
     - 1.93 nH
     - 2.98 GHz
     - 10.78 dBm
     - 46.7 %
     - −25.7 dBc
     - 3.15 V
   * -
     - 0.45
     - 1.71 nH
     - 3.17 GHz
     - 10.83 dBm
     - 47.8 %
     - −27.9 dBc
     - 3.15 V
   * -
     - 0.50
     - 1.50 nH
     - 3.38 GHz
     - 10.87 dBm
     - 48.6 %
     - −30.3 dBc
     - 3.15 V
   * -
     - 0.55
     - 1.31 nH
     - 3.63 GHz
     - 10.85 dBm
     - 48.2 %
     - −28.9 dBc
     - 3.14 V
   * -
     - 0.58
     - 1.20 nH
     - 3.79 GHz
     - 10.81 dBm
     - 47.1 %
     - −26.1 dBc
     - 3.16 V
   * -
     - 0.62
     - 1.06 nH
     - 4.04 GHz
     - 10.69 dBm
     - 44.3 %
     - −22.5 dBc
     - 3.16 V
   * -
     - 0.70
     - 0.79 nH
     - 4.67 GHz
     - 10.21 dBm
     - 36.0 %
     - −17.4 dBc
     - 3.08 V
   * - ff cold, 13
     - 0.40
     - 1.93 nH
     - 2.89 GHz
     - 12.53 dBm
     - 45.5 %
     - −27.7 dBc
     - 4.39 V
   * -
     - 0.45
     - 1.71 nH
     - 3.07 GHz
     - 12.59 dBm
     - 47.2 %
     - −32.0 dBc
     - 4.38 V
   * -
     - 0.50
     - 1.50 nH
     - 3.27 GHz
     - 12.63 dBm
     - 48.9 %
     - −47.1 dBc
     - 4.37 V
   * -
     - 0.55
     - 1.31 nH
     - 3.51 GHz
     - 12.66 dBm
     - 50.0 %
     - −32.7 dBc
     - 4.36 V
   * -
     - 0.58
     - 1.20 nH
     - 3.67 GHz
     - 12.67 dBm
     - 49.8 %
     - −27.1 dBc
     - 4.35 V
   * -
     - 0.62
     - 1.06 nH
     - 3.91 GHz
     - 12.66 dBm
     - 48.0 %
     - −22.2 dBc
     - 4.34 V
   * -
     - 0.70
     - 0.79 nH
     - 4.51 GHz
     - 12.46 dBm
     - 37.6 %
     - −15.7 dBc
     - 4.30 V

Source: schematic, driver and tank benches, `make kh-window` (doc/runs/kh_window.txt). Lh·(1 − kh) is given at lscale 1.

Across the window the output power moves by less than 0.1 dB, the drain efficiency stays between 47.1 and 50.0 %, and the peak drain voltage moves by less than 0.03 V. The third harmonic is the figure that the window protects. It is lowest at kh 0.50, the lower edge of the window, at all three corners, where the common-mode resonance lies at 3.27 to 3.38 GHz, about 7 % below 2f0. The −47.1 dBc at ff cold is a narrow null and should not be read as margin.

The third harmonic rises steeply once the common-mode resonance passes about 3.6 GHz. At the upper edge of the window (kh 0.58) it reaches −25.3 dBc at tt and −26.1 dBc at ss hot, so that edge leaves 0.3 dB to the −25 dBc limit and misses the −27 dBc design target at both corners. Interpolated linearly between the recorded points, the limit is reached at kh 0.583 at tt and the design target at kh 0.565. A code one step below the tuned one raises the common-mode resonance by 0.05 to 0.09 GHz, about as much as 0.01 to 0.015 more kh, so a trim that lands one code low moves the design toward that edge (doc/crossings.rst).

Below the window the cost is smaller. At kh 0.40 the third harmonic is −25.7 dBc at ss hot and −26.8 dBc at tt, and the drain efficiency falls by 1.5 to 4.5 points. Far above it, at kh 0.70, the third harmonic reaches −15.7 to −17.4 dBc, the drain efficiency falls to 36 to 38 %, and the output power at ss hot drops to 10.21 dBm, 0.21 dB above its limit.
