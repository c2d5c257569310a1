Driver model
============

The driver model (skitra/model.py) gives the output power, drain efficiency, third harmonic, steady drain peak and detector output of the driver against tuning code at one corner, in normal mode and in trim mode. The trim bench builds it at every corner and mismatch sample from block runs made in the same run, so none of its parameters comes from a committed table. The pair and the bank are simulated from their extracted layout in those runs, and every other block from its schematic.

Normal mode
-----------

Each drain is held at zero by its switch for half a period and follows the tank for the other half. The tank is the transformer's primary, loaded by the secondary, in parallel with the capacitance and loss of everything else at the drains, and φ is the phase of its impedance Z1 at 1.8 GHz. An open drain follows sin(θ + φ), and the switch's body diode keeps it from going below zero. The winding holds each drain's mean at Veff, so the half-sine's peak is 2π·Veff/(1 + cos φ), which is π·Veff with the tank tuned. With the tank capacitive (φ < 0) the closing switch finds its drain still at the peak times sin|φ| and discharges it. The model uses these equations, with G1 = Re(1/Z1), Zp the primary's impedance and c1 the fundamental of the two drains' difference per volt of Veff (π when tuned):

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - quantity
     - equation
   * - effective supply
     - Veff = Vpa/(1 + ½·c1²·(G1 + Gc)·Ron), from Vpa = Veff + I·Ron
   * - supply current
     - I = ½·c1²·Veff·(G1 + Gc), the tank's and the closings' power over Veff
   * - closing loss as a conductance
     - Gc = 2·Cd·f0·(peak·sin φ/(c1·Veff))² for φ < 0, else 0
   * - drain fundamental
     - \|V1\| = c1·Veff
   * - output power
     - Pout = ½·\|V1\|²·Re(1/Zp)·η, with η the network efficiency
   * - drain supply power
     - Pdc = Vpa·I + Ptr
   * - third harmonic
     - at the load, the clamped half-sines' third harmonic plus the square drive current's, (2I/π)·sinc(3x)/(3·sinc x)·Z(3f0) with x = π·ttr·f0, taken in phase, through the network's voltage ratio at 3f0 against 1.8 GHz
   * - drain peak
     - peak of the harmonics 1, 3 and 5 across the drains, in steady state
   * - detector output
     - vdet − vdet_ref on the detector's curve at the corner, at Pout

With the tank tuned these reduce to Veff = Vpa/(1 + π²·Ron/(2·Rp)) and Pout = π²·Veff²/(2·Rp) times the primary's share and η.

The output network comes from the transformer calculator (skitra/xfmr.py) with the corner's lscale. It refers the secondary and its 50 Ω load to the primary (reflected load Rr = (RL + rs)·k²/n² across k²·Lp, behind the leakage (1 − k²)·Lp and rp). Its network efficiency is η = (1 − rp/Re Zp)·RL/(RL + rs), 74.3 % at nominal. The calculator's tests hold the referred network to a direct solution of the two coupled windings at 1.8 and 5.4 GHz.

The tank at each code comes from the tank bench's AC run at that code and corner (pair gates low, injector off, drains at vdd_pa). The admittance beyond the primary, Y = 1/Z(f0) − 1/Zp(f0), gives the tank capacitance C = Im Y/ω0 and its loss G = Re Y. The bank's loss grows with code, and G with it. At a harmonic the tank is Z(n·f0) = 1/(1/Zp(n·f0) + G + j·n·ω0·C). Each drain's own capacitance to vss, Cd, comes from the same run's common-mode resonance fcm, where it meets Lh·(1 − kh) to the centre tap: Cd = 1/((2π·fcm)²·Lh·(1 − kh)), which grows with code as the bank's bits switch in.

Pair parameters
---------------

The pair's effective on-resistance Ron, its transition loss Ptr and its transition time ttr come from the reference bench (benches/pairref.sp). It holds the pre-driver, the pair, the injector (off), the gate and drain wire loads and the lumped transformer with its 50 Ω load, with an ideal capacitor from each drain to vss in place of the bank and the fixed MIM. An AC run of the same deck tunes that capacitor so the reference tank's zero phase lies at 1.8 GHz at the corner, and a transient of 20 carrier cycles follows. From its last ten cycles, with Zref the reference tank's impedance at 1.8 GHz:

- Veff = \|V1\|/c1, I = ½·c1²·Veff·Re(1/Zref) and Ron = (Vpa − Veff)/I, from the drains' differential fundamental V1,
- Ptr = Vpa·(Idc − I), from the average vdd_pa current Idc,
- ttr from the third harmonic at the load against that of a square drive current into the same tank.

The gates' real crossing and edges are therefore in Ron and Ptr. A reference with more third harmonic than a square wave gives ttr = 0.

Trim mode
---------

In trim mode the injector steers its tail current between the drains, a square wave whose harmonics 1, 3 and 5 reach rfout through the transimpedance of the tank bench's AC run at each code. The detector near threshold rectifies exponentially, so its reading is K·ln mean(exp(v/Vx)) over the rfout waveform. K, Vx and an offset are fitted to the detector bench's curve at the corner up to 0.45 V peak. The tail current is the injector's vdd_pa current in the trim-mode deck at code 7. The model's record at both trim frequencies is what the tester trims at the corner.

Agreement with the transistors
------------------------------

The trim bench prints model_err_db, the magnitude of the model's output power minus the transistors' at the picked code, and the locked row model_agreement holds it to 0.5 dB at every corner (design target 0.3 dB). The table is from ``make model-compare`` on commit c0ef679 (doc/runs/model_compare.txt), with the pair and bank extracted on both sides: the model from block runs, the transistors from the driver deck. That run predates the package model and the macro's decoupling. With them and every block drawn, in CI on commit b149f21 (doc/runs/ci_skitra.txt), model_err_db is 0.082 dB at tt, 0.119 dB at ss hot, 0.129 dB at ss cold and 0.068 dB at ff cold. The model keeps its load at the pads, between rfout and rfout_ret, as every deck does, and its reference run (benches/pairref.sp) keeps ideal supplies behind 0.2 Ω with the macro's decoupling. The transistors' drain peak is taken over the whole run with the carrier's start and stop, and the model's is the steady peak.

.. list-table::
   :header-rows: 1

   * - corner, code
     - output power, model and transistors
     - model_err_db
     - drain efficiency
     - third harmonic
     - drain peak
     - vdet − vdet_ref
   * - tt, 7
     - 11.79, 11.87 dBm
     - 0.079 dB
     - 50.7, 51.7 %
     - −33.0, −32.6 dBc
     - 3.23, 3.69 V
     - 0.594, 0.597 V
   * - ss hot, 3
     - 10.85, 10.96 dBm
     - 0.109 dB
     - 50.8, 52.7 %
     - −28.6, −30.1 dBc
     - 2.90, 3.13 V
     - 0.494, 0.492 V
   * - ss cold, 3
     - 11.12, 11.24 dBm
     - 0.120 dB
     - 53.1, 55.6 %
     - −29.0, −30.8 dBc
     - 2.99, 3.27 V
     - 0.532, 0.531 V
   * - ff cold, 12
     - 12.58, 12.65 dBm
     - 0.065 dB
     - 49.2, 50.1 %
     - −44.2, −50.6 dBc
     - 3.58, 4.29 V
     - 0.697, 0.708 V

The model's parameters at each corner in the same run, from the reference bench with the pair extracted:

.. list-table::
   :header-rows: 1

   * - corner
     - Ron
     - Ptr
     - ttr
     - reference's output power
   * - tt
     - 6.98 Ω
     - 5.25 mW
     - 114 ps
     - 11.89 dBm
   * - ss hot
     - 10.17 Ω
     - 3.21 mW
     - 62 ps
     - 10.96 dBm
   * - ss cold
     - 8.37 Ω
     - 3.15 mW
     - 69 ps
     - 11.21 dBm
   * - ff cold
     - 4.80 Ω
     - 8.48 mW
     - 164 ps
     - 12.66 dBm

The model's two-frequency trim record at every code is set against the transistors' records (``make trim-records``, commit a48e04c) in the same file. Their balance crossings differ by 0.035 codes at most (ss cold), and both fuse the same code at every corner. The crossings at each corner are listed in doc/datasheet.rst (Model figures).

.. image:: model_compare.png

Against code
------------

The model's table at every code, in the same run, is set against the driver bench at every code (``make driver-sweep`` on commit 7a013f4, pair and bank extracted) by ``make model-gaps`` on commit df011e7 (doc/runs/model_gaps.txt), both before the package and the decoupling. The output power stays within 0.5 dB of the transistors' at every code and corner (rms 0.14 dB), and its largest gap is −0.50 dB at ss hot and code 15. Far on the capacitive side the model is pessimistic on efficiency, by up to 9.4 points at code 15 of the slow corners, because it discharges each drain's whole capacitance at every closing, while the tank current discharges part of it during the switch's transition. The third harmonic follows the transistors' rise on both sides of the tuned code within 6.7 dB (rms 3.8 dB). The ff cold null of −50.6 dBc at code 12 is a cancellation that the model, which adds the two harmonic sources in phase, does not give.

.. image:: driver_sweep.png

Tests
-----

tests/test_model.py holds each equation to a known answer: the ideal class-D⁻¹ output power π²·Vpa²/(2·Rp) and drain peak π·Vpa with a lossless switch, a quarter of the power at half the efficiency when π²·Ron/(2·Rp) = 1, the third harmonic of a tank of loaded Q 2.7, the rounding of the harmonics by the transition, the clamped half-sines' fundamental in closed form at ±30° and beyond, the same power into a tank at +45° and −45° with the closing loss only on the capacitive side, and the fit of the pair's parameters recovering a known set from tuned and detuned references. A missing, extra, non-numeric, non-finite or out-of-range parameter fails. tests/test_xfmr.py checks the network efficiency and the referred network, and tests/test_post.py the reference bench's figures on a synthetic record.
