skitra datasheet
================

skitra is a hard-macro transmit driver on SKY130 for the cellular link of a wearable health monitor. It delivers at least 10 dBm into 50 Ω at 1.8 GHz from a transformer-coupled inverse class-D (class-D⁻¹) stage. Two thick-oxide switches (nfet_g5v0d10v5) drive the ends of a centre-tapped primary in antiphase, and the centre tap takes the drain supply. The primary, the capacitance at the drains and the reflected load form a parallel tank at 1.8 GHz, so each drain carries a half-sine and the secondary delivers a sinusoid into the load. Process spread detunes the tank by up to 7 %, so a 4-bit MIM bank at the drains is trimmed once at production test from the reading of an on-chip peak detector, and the code is fused. A wake-up sequencer clocked from the transceiver's reference clock holds the macro in a power-down mode below 1 µA while wake is low, and raises ready on the 18th or 19th reference-clock edge after wake, once the bias has settled. The hard macro, skitra_core, holds everything but the transformer and the sequencer, together with its own supply decoupling, and the secondary's cold end leaves on a pin of its own.

Every figure in this datasheet comes from a recorded run in doc/runs/, named beside it with its make target and commit. "Extracted" means that every block of skitra_core was simulated from the extraction of its drawn cell with parallel devices merged (layout/extract.py, doc/layout.md), the transformer from its lumped model, and the top of skitra_core from its schematic until it is assembled. The top holds the wiring between the cells, as the estimated loads of spice/skitra_wires.spice, and the pull-downs on bias_on and drive_on. This holds from commit 1564005 on. Before that commit, "extracted" meant that the switching pair and the tuning bank were simulated from their extracted layout (with parallel fingers merged from commit aa2fe72 on) and every other block from its schematic with estimated wire loads. Both use the kit's models and junction areas. "Schematic" means that every block was simulated from its schematic. "Model" marks a figure of the driver model (doc/model.rst), whose parameters come from block runs at the same corner.

The present circuit is that of commit b149f21: skitra_core with every block drawn as a cell of its own, its decoupling units each carrying a MIM over their MOS capacitors, the pull-downs on bias_on and drive_on, the secondary returned on rfout_ret, and every whole-driver bench behind the package model (see Operating conditions). Figures named "CI, commit b149f21" come from the present circuit: every run of `signoff run signoff/skitra.toml` in a fresh clone on that commit, one line a run in doc/runs/ci_skitra.txt, and every run of `signoff run signoff/core.toml` in doc/runs/ci_core.txt (`make ci-record`). Recorded runs on commits from aa2fe72 to 6237e7e come from the packaged circuit before the drawing, with only the pair and the bank extracted, no MIM over the decoupling units and 20 pF of MIM on vdd_pa beside them, and each figure taken from them is marked "before the drawing" where it is cited. Recorded runs on commits before aa2fe72 come from the circuit before the package, with ideal supplies through 0.2 Ω, no decoupling on vdd and the secondary's cold end on vss, and each figure or table taken from them is marked "before the package", which is also before the drawing.

Between CI on commit 6237e7e (before the drawing, the version of doc/runs/ci_skitra.txt committed in b149f21) and CI on commit b149f21, at the same fused codes, the output power rose by 0.01 to 0.11 dB. The drain efficiency fell by 1.7 points at tt and ff cold, 3.6 points at ss hot and 5.4 points at ss cold, and the third harmonic rose by 1.3 dB at tt, 3.7 dB at ff cold, 4.2 dB at ss hot and 7.0 dB at ss cold, to −29.0 dBc. The supply power rose by 4.0 mW at ss hot, 4.5 mW at ss cold, 5.3 mW at tt (from 80.1 to 85.4 mW) and 7.0 mW at ff cold. Of these, the vdd power, which is mostly the pre-driver's, rose by 1.8, 1.2, 4.1 and 5.6 mW, and the rest is on vdd_pa. Most of the rise at tt comes from the drawn pre-driver's wiring. The predrv bench draws 47.8 mW at tt with the drawn pre-driver against 44.1 mW with its schematic, and the trim bench of signoff/core.toml, which holds the drawn pair and bank with the rest of the driver as schematic, gives 80.4 mW at tt on the same commit (doc/runs/ci_core.txt). The zero-phase resonance at code 7 lies 0.45 to 0.62 % lower, which leaves every fused code unchanged and moves the resonance error at tt from +0.02 to −0.51 %. The common-mode resonance at the fused code fell by 0.012 to 0.014 GHz, and the whole-run drain peak rose by 0.05 to 0.10 V. The supply excursions fell at every corner, at ff cold from 68.6 to 60.8 mV on vdd and from 86.4 to 67.9 mV on vdd_pa. The second harmonic fell by 2.8 to 3.2 dB at ss and tt and rose from −87.8 to −80.7 dBc at ff cold. The block benches now hold the drawn cells. The tank bench resonates 0.4 to 0.7 % lower at codes 2 and 13, the pre-driver's edges are 4.5 to 10 % slower, and the detector's attack is 0.4 to 0.6 ns slower at tt and ss hot.

Block diagram
-------------

::

    rfin_p ──┐  ┌───────────┐ gp ┌──────┐ dp ──┬──────┬─────┬──────┐
             ├──┤  predrv   ├────┤ pair │      │ bank │ inj │ xfmr ├── rfout ──┬── 50 Ω ── rfout_ret
    rfin_n ──┘  │ en, tmode ├────┤      │ dn ──┴──────┴─────┴──┬───┘           │
                └─────┬─────┘ gn └──────┘    trim[3:0]          ct = vdd_pa     det ── vdet, vdet_ref
                      │   ▲ drive_on                                             ▲ bias_on
                      └── ip, in, trim (trim mode) ──► inj                       │
    wake, rst_n ──┐  ┌─────┴──────────────────────────────────────────────────────┴─┐
    ref_clk ──────┴──┤ seq                                                          ├── ready
                     └──────────────────────────────────────────────────────────────┘

Every block but the transformer and the sequencer is placed in skitra_core. skitra_rf (skitra_core with the transformer) and skitra (skitra_rf with the sequencer) are simulation views, and are not delivered as layout.

.. list-table::
   :header-rows: 1

   * - block
     - cell
     - contents
     - view
   * - hard macro
     - skitra_core
     - the pre-driver, pair, bank and its bias cell, injector, detector, fixed tank MIMs, the decoupling and the pull-downs on bias_on and drive_on
     - every block drawn as a cell of its own; the top, which places and wires the cells, not drawn
   * - pre-driver
     - skitra_predrv
     - two matched inverter chains on 1.8 V devices with an even inversion count, gating on en, tmode and drive_on, the injector's drive and its trim signal, pull-downs on en, tmode and both gates
     - drawn
   * - switching pair
     - skitra_pair
     - two nfet_g5v0d10v5 of 100 fingers of 10 µm, l 0.5 µm, sources on vss
     - drawn
   * - tuning bank
     - skitra_bank, skitra_bank_bias
     - four binary bits in two mirrored single-ended halves, each bit a MIM from each drain to vss through its own nfet_g5v0d10v5, with the bits' bias resistors and inverters in a cell of their own
     - drawn, both cells
   * - injector
     - skitra_inj
     - a current-steering pair that switches a fixed tail current between dp and dn in trim mode, ten times a reference of about 0.3 mA through 3.2 kΩ (res_high_po, w 1.41 µm, l 13.14 µm), the reference switched by the pre-driver's trim signal, off in every other mode
     - drawn
   * - detector
     - skitra_det
     - capacitive divider from rfout, diode-connected MOS rectifier with hold MIM and bleed, source follower, and an identical replica without RF for vdet_ref; bias_on switches its bias reference and sense feeds, and holds vdet and vdet_ref at vss when low
     - drawn
   * - fixed tank
     - skitra_tank
     - a MIM of 8.52 × 8.52 µm from each drain to vss
     - drawn
   * - decoupling
     - skitra_decap, six units in skitra_core
     - three units from vdd to vss and three from vdd_pa to vss, each with 30 MIM units of 27.15 × 23.565 µm (about 38 pF) over its thin-oxide MOS capacitors; a supply has about 340 pF of MOS capacitance, 145 pF of it behind a damping res_generic_po (doc/decoupling.rst), and 115 pF of MIM
     - drawn
   * - pull-downs
     - in skitra_core
     - res_high_po of about 100 kΩ (w 0.35 µm, l 100 µm) from bias_on and from drive_on to vss, which hold both low while the sequencer's domain is off
     - schematic, in the top of skitra_core
   * - sequencer
     - skitra_seq
     - synthesisable SystemVerilog (rtl/skitra_seq.sv) on sky130_fd_sc_hd: reset and wake synchronisers, a cycle counter, registered bias_on, drive_on and ready; 33 cells, 11 flip-flops after the stock flow
     - RTL in Icarus between hd buffer cells at transistor level (spice/skitra_seq.spice); routed apart from the macro
   * - transformer
     - skitra_xfmr
     - lumped centre-tapped step-down transformer, outside the macro, its secondary's cold end on rfout_ret (see Transformer)
     - lumped model
   * - simulation views
     - skitra_rf, skitra
     - skitra_core with the transformer (skitra_rf), and with the sequencer (skitra); no wake pull-down, since wake is driven by the SoC's logic
     - schematic

Pins
----

The pins of the driver (skitra) are given below. The macro's own ports follow under skitra_core.

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - level
     - use
   * - rfin_p, rfin_n
     - input
     - 0 to vdd, 1.8 GHz
     - complementary carrier, both low when idle
   * - en
     - input
     - static, vdd
     - enable, pulled down inside (about 100 kΩ)
   * - tmode
     - input
     - static, vdd
     - trim mode, high only at production test, pulled down inside (about 100 kΩ)
   * - wake
     - input
     - static, vdd
     - power-down when low, wake-up and standby when high; driven by the SoC's logic, with no pull-down inside
   * - ref_clk
     - input
     - 0 to vdd, 19.2 to 38.4 MHz
     - the transceiver's reference clock; may stop once ready is low
   * - rst_n
     - input
     - vdd
     - asynchronous clear of the sequencer, low at power-on; released through a two-flop synchroniser
   * - ready
     - output
     - vdd, hd buf_4
     - high once the bias has settled and drive_on is high; falls with bias_on and drive_on
   * - trim0 to trim3
     - input
     - static, vdd
     - tuning code from the fuse block, trim0 the least significant bit
   * - rfout
     - output
     - RF
     - hot end of the secondary, into the 50 Ω load between rfout and rfout_ret
   * - rfout_ret
     - return
     - RF
     - cold end of the secondary on a pad of its own, the load's return; not joined to vss inside
   * - vdet
     - output
     - DC
     - detector reading
   * - vdet_ref
     - output
     - DC
     - detector replica with no RF input
   * - vdd
     - supply
     - 1.62 to 1.98 V
     - pre-driver, bank control, injector, detector
   * - vdd_pa
     - supply
     - 1.14 to 1.26 V
     - drain supply through the transformer's centre tap
   * - vss
     - ground
     -
     - the only net that taps the substrate

The sequencer is the only clocked logic. The code arrives as static levels from the fuse block, and the tester drives the same pins through the SoC's test access before the fuses are blown.

skitra_core
~~~~~~~~~~~

The hard macro's ports, in the order of its schematic (spice/skitra_core.spice):

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - use
   * - rfin_p, rfin_n
     - input
     - complementary carrier, as on skitra
   * - en, tmode
     - input
     - enable and trim mode, pulled down inside (about 100 kΩ)
   * - trim0 to trim3
     - input
     - tuning code, trim0 the least significant bit
   * - bias_on
     - input
     - from the sequencer; biases the detector and its replica, and holds vdet and vdet_ref at vss when low; pulled down inside (about 100 kΩ)
   * - drive_on
     - input
     - from the sequencer; both mode gates of the pre-driver need it high; pulled down inside (about 100 kΩ)
   * - dp, dn
     - inout
     - the pair's drains, to the ends of the transformer's primary
   * - rfout
     - input
     - from the secondary's hot end, back to the detector
   * - vdet, vdet_ref
     - output
     - detector reading and replica
   * - vdd, vdd_pa, vss
     - supply
     - as on skitra; vdd_pa also meets the primary's centre tap outside the macro

The integration views carry exactly these ports in this order: views/skitra_core.v, a Verilog black box, and views/skitra_core.sym, an xschem symbol. tests/test_views.py checks that both follow the schematic's port order and agree with each other on every direction, compiles the Verilog view in Icarus and Yosys, and netlists the symbol with xschem.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - quantity
     - minimum
     - typical
     - maximum
     - note
   * - vdd
     - 1.62 V
     - 1.8 V
     - 1.98 V
     -
   * - vdd_pa
     - 1.14 V
     - 1.2 V
     - 1.26 V
     -
   * - junction temperature
     - −20 °C
     - 25 °C
     - 85 °C
     -
   * - carrier frequency, normal mode
     -
     - 1.8 GHz
     -
     - only 1.8 GHz was simulated in normal mode
   * - carrier frequency, trim mode
     - 1.71 GHz
     -
     - 1.89 GHz
     - the two frequencies of the trim
   * - carrier drive
     -
     - 0 to vdd, 40 ps edges, 50 Ω source
     -
     - as applied in every testbench
   * - load between rfout and rfout_ret
     -
     - 50 Ω
     -
     - at the pads; only 50 Ω was simulated
   * - load at vdet and vdet_ref
     -
     - 10 pF
     -
     - as applied in every testbench
   * - transformer inductance against nominal
     - −5 %
     -
     - +5 %
     - see Transformer

Process is characterised at the four corners of the specification. The slow corners take high resistance and capacitance and an inductance 5 % above nominal, and the fast corner takes the opposite, so that the passives widen the detuning that the trim must cover.

.. list-table::
   :header-rows: 1

   * - corner
     - process
     - temperature
     - vdd
     - vdd_pa
     - resistors and capacitors
     - transformer inductance
   * - tt
     - tt
     - 25 °C
     - 1.8 V
     - 1.2 V
     - typical
     - nominal
   * - ss hot
     - ss
     - 85 °C
     - 1.62 V
     - 1.14 V
     - high
     - +5 %
   * - ss cold
     - ss
     - −20 °C
     - 1.62 V
     - 1.14 V
     - high
     - +5 %
   * - ff cold
     - ff
     - −20 °C
     - 1.98 V
     - 1.26 V
     - low
     - −5 %

The crossings of these ranges (fast and hot at low supply, and passives against transistors) were run once outside the sign-off, with the results in doc/crossings.rst (before the package).

Package
~~~~~~~

Every figure of the whole driver (driver, trimmode, idle, wake and pd benches, and the decks of the trim bench) is taken with the macro behind one package model (benches/package.spice) and with the macro's own decoupling (see Electrical characteristics). The package belongs to the testbenches and is not part of the macro. Supply currents are taken at the macro's pins, inside the bonds. The block benches (predrv, detector, tank) keep their own stimulus without the package.

.. list-table::
   :header-rows: 1

   * - item
     - model
   * - each bond wire
     - 1 nH and 0.1 Ω
   * - bonds a net
     - vdd 2, vdd_pa 2, vss 4
   * - board decoupling, each supply
     - 100 nF in series with 0.4 nH and 0.05 Ω
   * - board supply, each
     - the corner's voltage through 0.2 Ω
   * - signals from elsewhere on the die (carrier, en, tmode, trim0 to trim3, bias_on, drive_on, wake, ref_clk, rst_n)
     - referred to the macro's vss
   * - rfout_ret, and the tester's 10 pF loads on vdet and vdet_ref
     - returned to the board's ground

The reference plane of the load is at the pads. The 50 Ω load sits between rfout and rfout_ret in the driver model, the tank bench and every deck alike, and the bond wires of the output belong to the integrator's matching network, outside that plane. Since the load current returns on rfout_ret, only the macro's own supply currents cross the vss bonds.

Sequencer's supply domain
~~~~~~~~~~~~~~~~~~~~~~~~~

The sequencer must be placed on an always-on domain of the macro's vdd, or behind isolation cells that clamp bias_on and drive_on low while its domain is off. While the sequencer's domain is off or not yet reset, the macro's pull-downs hold bias_on and drive_on low, so the macro stays in power-down (the pd bench holds a second die with both enables open, see Power-down and wake-up).

Each pulled-down input (en, tmode, bias_on, drive_on) draws its pull-down's current while it is held high, about 18 µA at 1.8 V by hand (1.8 V over about 100 kΩ), and 14 to 21 µA at 85 °C over the corners (en at vdd, `make supply-currents`, commit 17f95ac, before the package). bias_on and drive_on carry the same resistor as en. bias_on and drive_on are high in standby, normal and trim modes and low in power-down, so their pull-downs draw current only while the macro is awake. The standby current of vdd in the wake bench rose by 28 to 45 µA over the corners between CI on commit 3cf4f94 and CI on commit 6237e7e (before the drawing), the current of the two new pull-downs, and moved by at most 4.3 µA with the drawing (CI, commit b149f21).

Transformer
-----------

The transformer is not part of the macro. Its lumped model (spice/skitra_xfmr.spice) sets the requirements that the integrated transformer must meet, and the macro is characterised with exactly these values.

.. list-table::
   :header-rows: 1

   * - quantity
     - value
   * - primary inductance, differential
     - 9.0 nH
   * - primary halves Lh, each
     - 4.5 nH/(1 + kh), 2.90 nH at kh 0.55
   * - coupling between the primary halves, kh
     - 0.55 nominal
   * - secondary inductance
     - 2.6 nH, cold end on rfout_ret
   * - coupling, whole primary to secondary
     - k 0.756 (1.83 nH of mutual inductance from each half)
   * - quality factor of both windings at 1.8 GHz
     - 14 (series resistance 3.6 Ω each half, 2.1 Ω secondary)
   * - centre tap
     - vdd_pa
   * - inductance tolerance
     - ±5 %, with every inductance and resistance scaled alike

In common mode each drain sees Lh·(1 − kh) to the centre tap. With the capacitance from each drain to vss this places the common-mode resonance near twice the carrier, where the drains' even harmonics must see a high impedance. The third harmonic at the load worsens when that resonance moves either way, so the halves' coupling is a window and not a bound.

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

Inside the window the output power moves by less than 0.1 dB, the drain efficiency stays between 48.2 and 52.8 %, and the third harmonic stays at or below −26.5 dBc at tt, ss hot and ff cold. Leaving the window costs the third harmonic first:

.. list-table::
   :header-rows: 1

   * - Lh·(1 − kh)
     - kh
     - common-mode resonance
     - third harmonic
     - drain efficiency
     - output power
   * - 1.93 nH
     - 0.40
     - 2.76 to 2.79 GHz
     - −22.5 to −24.8 dBc, outside the limit at all three corners
     - 5.3 to 5.8 points below kh 0.55
     - 10.73 to 12.47 dBm
   * - 1.50 nH (lower edge)
     - 0.50
     - 3.13 to 3.17 GHz
     - −26.5 dBc at ss hot, −28.1 dBc at tt
     - 48.2 to 51.2 %
     - 10.90 to 12.60 dBm
   * - 1.20 nH (upper edge)
     - 0.58
     - 3.50 to 3.55 GHz
     - −30.6 to −33.5 dBc
     - 50.7 to 52.8 %
     - 10.96 to 12.66 dBm
   * - 0.79 nH
     - 0.70
     - 4.30 to 4.36 GHz
     - −17.1 to −18.8 dBc
     - 40.9 to 41.7 %
     - 10.47 dBm at ss hot, 0.47 dB above its limit

The −25 dBc limit is reached at kh 0.47 at ss hot and 0.45 at tt below the window, and at kh 0.62 to 0.64 above it (interpolated between the recorded points). The lower edge is the thinner one, and a trim that lands one code high moves the design toward it, since one code lowers the common-mode resonance by 0.04 to 0.07 GHz. Source: driver and tank benches at the tuned code of tt, ss hot and ff cold, extracted, `make kh-window`, commit efca497, before the package (doc/runs/kh_window.txt, doc/transformer.rst). At kh 0.55 and the fused codes, CI on commit b149f21 gives a third harmonic of −31.0 dBc at ss hot, −37.0 dBc at tt and −32.6 dBc at ff cold, 1.3 to 4.2 dB above CI on commit 6237e7e (before the drawing), with the common-mode resonance 0.012 to 0.014 GHz lower. The window was not run again with the package or on the drawn macro.

Electrical characteristics
--------------------------

The characteristics below hold after trim, at the code that the tester fuses at each corner, with every block of the macro extracted, behind the package and with the macro's decoupling (CI, commit b149f21, doc/runs/ci_skitra.txt). The trim bench picks the code with the tester from the model's two-frequency record and runs the driver deck and the tank deck at that code, and the transistors' own trim-mode readings at the picked code and its neighbours cross within 0.25 codes of the model's (row trim_crossing, ss cold). Every figure of the table comes from that driver run, whose supply powers are the corner's supply voltages times the mean currents at the macro's pins. The supply excursions are taken between vdd (or vdd_pa) and vss at the macro, against their mean before the first burst, over the whole run with the carrier's and en's starts and stops.

.. list-table::
   :header-rows: 1

   * - parameter
     - ss hot
     - ss cold
     - tt
     - ff cold
     - minimum
     - maximum
     - limit
   * - code fused
     - 3
     - 3
     - 7
     - 12
     -
     -
     -
   * - resonance error at the fused code
     - −0.04 %
     - +0.15 %
     - −0.51 %
     - −0.29 %
     - −0.51 %
     - +0.15 %
     - within ±3 %
   * - output power into 50 Ω
     - 11.12 dBm
     - 11.44 dBm
     - 11.95 dBm
     - 12.71 dBm
     - 11.12 dBm
     - 12.71 dBm
     - at least 10 dBm
   * - drain efficiency
     - 48.8 %
     - 50.8 %
     - 49.9 %
     - 47.4 %
     - 47.4 %
     - 50.8 %
     - at least 30 %
   * - overall efficiency, output over all supplies
     - 19.2 %
     - 20.9 %
     - 18.3 %
     - 17.6 %
     - 17.6 %
     - 20.9 %
     -
   * - second harmonic at the load
     - −73.7 dBc
     - −71.2 dBc
     - −78.4 dBc
     - −80.7 dBc
     - −80.7 dBc
     - −71.2 dBc
     - at most −40 dBc
   * - third harmonic at the load
     - −31.0 dBc
     - −29.0 dBc
     - −37.0 dBc
     - −32.6 dBc
     - −37.0 dBc
     - −29.0 dBc
     - at most −25 dBc
   * - fifth harmonic at the load
     - −34.4 dBc
     - −33.8 dBc
     - −31.5 dBc
     - −30.7 dBc
     - −34.4 dBc
     - −30.7 dBc
     -
   * - peak drain voltage, whole run with carrier and en start and stop
     - 3.24 V
     - 3.34 V
     - 3.71 V
     - 4.31 V
     - 3.24 V
     - 4.31 V
     - at most 5.0 V
   * - supply power, all supplies
     - 67.5 mW
     - 66.6 mW
     - 85.4 mW
     - 105.9 mW
     - 66.6 mW
     - 105.9 mW
     - at most 90 mW at tt
   * - vdd_pa power
     - 26.5 mW
     - 27.4 mW
     - 31.4 mW
     - 39.4 mW
     - 26.5 mW
     - 39.4 mW
     -
   * - vdd power
     - 41.0 mW
     - 39.2 mW
     - 54.0 mW
     - 66.5 mW
     - 39.2 mW
     - 66.5 mW
     -
   * - vdd at the macro against its idle value, lowest and highest over a whole run
     - −39.0, +28.1 mV
     - −38.7, +27.0 mV
     - −50.0, +34.0 mV
     - −60.8, +39.4 mV
     - −60.8 mV
     - +39.4 mV
     - within ±90 mV
   * - vdd_pa at the macro against its idle value, lowest and highest over a whole run
     - −41.2, +31.7 mV
     - −41.0, +32.2 mV
     - −52.0, +35.5 mV
     - −67.9, +41.5 mV
     - −67.9 mV
     - +41.5 mV
     - within ±120 mV
   * - vdet − vdet_ref while transmitting
     - 0.490 V
     - 0.533 V
     - 0.582 V
     - 0.691 V
     - 0.490 V
     - 0.691 V
     -

The typical column is tt. The supply power is bounded at tt only, and the other corners are given for information. The rows on the second harmonic and on the two supplies' excursions are judged at every corner (rows h2_load, vdd_excursion and vdd_pa_excursion, on the largest magnitude). The excursions come nearest their targets at ff cold, at 68 % of the vdd target and 57 % of the vdd_pa target. The common-mode resonance at the fused code is 3.35 GHz at tt and 3.34 to 3.38 GHz over the corners (trim bench, fcm_ghz).

Most of the vdd power is the pre-driver's, which charges the pair's gates at 1.8 GHz (47.8 mW at tt with the pair's drains on resistors, predrv bench, extracted, CI, commit b149f21).

The MOS capacitors of the decoupling units enter every bench as ideal capacitors, because the kit's MOS models are quasi-static with no gate resistance, and the extraction of the drawn unit holds capacitance only. One drawn unit, MOS and MIM together, measures 153.6 to 161.7 pF at 10 MHz over the corners (decap bench, extracted, CI, commit b149f21, doc/runs/ci_core.txt). doc/decoupling.rst gives the unit's impedance with BSIM4's non-quasi-static AC model and the poly gate's resistance (0.165 Ω for the three units of vdd_pa at 3.6 GHz at ss hot, `make decap-ac`, commit 37114f1), the driver with that series resistance added, which moves the second harmonic by at most 1.4 dB and the output power by 0.01 dB at tt and ss hot (`make decap-esr`, commit 37114f1), and the driver with the decoupling removed, whose rails swing by 572 mV on vdd and 400 mV on vdd_pa at tt, code 7 (`make decap-removed`, commit d3c2828). All three runs are before the drawing, with no MIM over the units.

Under mismatch at tt (10 fixed-seed samples of the trim bench, CI, commit b149f21) every sample fuses code 7, with a resonance error of −0.50 to −0.52 %, 11.94 to 11.95 dBm, a third harmonic of −36.8 to −37.0 dBc and a peak drain voltage of 3.71 to 3.74 V. Mismatch moves the second harmonic most, to −48.8 to −64.9 dBc against −78.4 dBc without it. The excursions stay within 50.0 to 50.1 mV on vdd and 51.5 to 52.3 mV on vdd_pa.

Other characteristics at tt, code 7, extracted unless marked:

.. list-table::
   :header-rows: 1

   * - parameter
     - value
     - source
     - run
   * - vdd_pa current while idle, before the burst and in the last 5 ns of a 28 ns tail after it
     - 0.0096 mA
     - extracted
     - CI, commit b149f21
   * - vdd_pa current in every legal idle state, both supply orders
     - 0.019 mA at most
     - extracted, before the package
     - `make idle-states`, commit 7808afa
   * - peak drain voltage around the en stop and start
     - 3.71 V
     - extracted
     - CI, commit b149f21
   * - lowest MSB switch node of the bank, codes 0 and 15
     - 1.05 V (bit off), −0.14 V (bit on)
     - extracted
     - CI, commit b149f21
   * - impedance at resonance, differential
     - 255 Ω
     - extracted, before the package
     - `make tank-reach`, commit 7808afa
   * - gate crossing voltage of the pair (ss hot, tt, ff cold)
     - 1.38 V, 1.47 V, 1.65 V
     - extracted
     - CI, commit b149f21
   * - gate rise and fall, 20 to 80 % (slowest, at ss)
     - 48 ps and 42 ps (59 ps)
     - extracted
     - CI, commit b149f21

The tank bench has no package. At codes 2 and 13 its zero-phase resonance in CI on commit b149f21 lies 0.4 to 0.7 % below that of CI on commit 6237e7e (before the drawing), its impedance at resonance 0.1 to 0.3 % below, and its common-mode resonance 0.2 to 0.6 % below. Before the drawing the tank bench gave the figures of `make tank-reach` on commit 7808afa to the printed digit, except for the common-mode resonance.

Model figures
-------------

The driver model (doc/model.rst) gives the same figures from the block runs of each corner: the tank bench at every code, a transient of the pre-driver and the pair into a tuned reference tank, the injector's tail and the detector's curve. The trim bench holds its output power to the transistors' within 0.5 dB at every corner (row model_agreement). The table gives the model's figures at the fused code from the trim bench in CI, commit b149f21, with the transistors' beside them (every block extracted, behind the package).

.. list-table::
   :header-rows: 1

   * - corner, code
     - output power, transistors
     - output power, model
     - model minus transistors
     - drain efficiency, model
     - third harmonic, model
     - vdet − vdet_ref, model and transistors
   * - ss hot, 3
     - 11.12 dBm
     - 11.00 dBm
     - −0.12 dB
     - 46.8 %
     - −28.1 dBc
     - 0.485, 0.490 V
   * - ss cold, 3
     - 11.44 dBm
     - 11.31 dBm
     - −0.13 dB
     - 48.2 %
     - −27.2 dBc
     - 0.526, 0.533 V
   * - tt, 7
     - 11.95 dBm
     - 11.86 dBm
     - −0.08 dB
     - 49.1 %
     - −34.0 dBc
     - 0.577, 0.582 V
   * - ff cold, 12
     - 12.71 dBm
     - 12.65 dBm
     - −0.07 dB
     - 46.9 %
     - −30.7 dBc
     - 0.677, 0.691 V

Before the package the model lay 0.07 to 0.12 dB below the transistors at the fused codes (`make model-compare`, commit c0ef679, doc/runs/model_compare.txt), and CI on commit b149f21 gives 0.07 to 0.13 dB. Over every code the model's output power stays within 0.5 dB of the driver bench's at the four corners (rms 0.14 dB, pair and bank extracted, `make model-gaps` on commit df011e7, before the package, doc/runs/model_gaps.txt), and the dashed lines of the plot under Spread before trim are the model's. Far on the capacitive side (high codes at the slow corners) it gives up to 9.4 points less drain efficiency than the transistors.

The model's two-frequency trim record at every code lies within 3.0 mV of the transistors' records (`make trim-records`, commit a48e04c, before the package) at every corner, and the two balance crossings lie within 0.035 codes, so both fuse the same code. The model's crossings are 7.48, 3.82, 3.90 and 12.63 against the records' 7.51, 3.84, 3.86 and 12.65 at tt, ss hot, ss cold and ff cold (`make model-compare`, commit c0ef679, before the package). Within the trim bench, where the transistors read only the fused code and its neighbours, the model's crossings are 7.18, 3.56, 3.63 and 12.17 against the transistors' 7.31, 3.73, 3.88 and 12.25, at most 0.25 codes apart (row trim_crossing, ss cold, CI, commit b149f21). The plot below is from `make model-compare` on commit c0ef679, before the package.

.. image:: model_compare.png

Waveforms
---------

.. image:: waveforms_tt.png

In steady operation at tt each drain carries a half-sine of 3.39 V peak while its switch is off and stays near 0.02 V while it is on, and rfout carries a sinusoid of 1.23 V peak. The whole run, with the carrier and en starting and stopping, peaks at 3.69 V. Source: driver bench at tt, code 7, extracted, `make waveforms`, commit 71c739c, before the package. The waveform itself is not kept. On the drawn macro behind the package the whole run peaks at 3.71 V at tt (CI, commit b149f21).

Spread before trim
------------------

At the nominal code 7 the zero-phase resonance of the tank lies between −6.8 % and +6.4 % of 1.8 GHz over the corners. The bank reaches 1.8 GHz at every corner with at least two codes to spare: code 2 resonates above and code 13 below 1.8 GHz.

.. list-table::
   :header-rows: 1

   * - corner
     - resonance at code 7
     - resonance at codes 2 and 13
     - resonance at codes 0 and 15, before the package
   * - ss hot
     - 1.6775 GHz (−6.80 %)
     - 1.833, 1.530 GHz
     - 1.921, 1.495 GHz
   * - ss cold
     - 1.6793 GHz (−6.70 %)
     - 1.837, 1.531 GHz
     - 1.926, 1.496 GHz
   * - tt
     - 1.7908 GHz (−0.51 %)
     - 1.941, 1.646 GHz
     - 2.026, 1.612 GHz
   * - ff cold
     - 1.9160 GHz (+6.45 %)
     - 2.058, 1.774 GHz
     - 2.142, 1.744 GHz

Source: the trim bench's resonance at code 7 and the tank bench at codes 2 and 13 (rows reach_high and reach_low), extracted, CI, commit b149f21. Codes 0 and 15 come from the tank bench, extracted, `make tank-reach`, commit 7808afa, before the package (doc/runs/tank_reach.txt), which gave resonances 0.4 to 0.7 % higher than the drawn macro at codes 2, 7 and 13. At the crossings of the ranges the tuned code runs from 4 (fast transistors with high passives) to 12 (fast and hot at low supply), see doc/crossings.rst (before the package).

In normal mode the output power barely depends on the code, which is why the trim reads the tank in trim mode and not from the output. The driver at every code shows what a die delivers untrimmed or mistrimmed.

.. image:: driver_sweep.png

The plot and the figures in this paragraph come from the driver bench at every code and corner, extracted, `make driver-sweep`, commit 7a013f4, before the package (doc/runs/driver_sweep.txt), and the stars mark the code fused at each corner. Left at code 7, the third harmonic missed the −25 dBc limit at three of the four corners (−24.3 dBc at ss hot, −24.5 dBc at ss cold, −23.8 dBc at ff cold), and the drain efficiency fell to 43.1 % at ss hot. Over every code and corner the output power stayed between 9.96 dBm (ss hot, code 15) and 13.01 dBm (ff cold, code 0), and moved by at most 1.1 dB over the codes at one corner. The peak drain voltage was highest at ff cold and code 0, at 4.85 V. A die trimmed one code away from its fused code still met every limit at the four corners. Its resonance error was then at most 2.65 % (ss cold, code 2, `make trim-records`, before the package) and its third harmonic was at worst −28.2 dBc (ss hot, code 4).

CI on commit b149f21 runs the driver at codes 0, 7 and 15 at each corner on the drawn macro with the package:

.. list-table::
   :header-rows: 1

   * - corner
     - output power at codes 0, 7, 15
     - third harmonic at codes 0, 7, 15
     - drain efficiency at code 7
     - peak drain voltage at code 0
   * - ss hot
     - 11.26, 10.81, 10.00 dBm
     - −32.1, −25.7, −23.2 dBc
     - 38.9 %
     - 3.39 V
   * - ss cold
     - 11.57, 11.17, 10.46 dBm
     - −29.4, −25.0, −23.0 dBc
     - 40.3 %
     - 3.49 V
   * - tt
     - 12.13, 11.95, 11.56 dBm
     - −20.0, −37.0, −22.9 dBc
     - 49.9 %
     - 4.03 V
   * - ff cold
     - 13.05, 12.85, 12.63 dBm
     - −14.5, −24.4, −29.0 dBc
     - 53.8 %
     - 4.89 V

Code 7 misses the third-harmonic limit at ff cold only, and meets it by 0.7 dB at ss hot and by only 0.03 dB at ss cold. The second harmonic at these codes lies between −71.1 dBc (ss cold, code 0) and −80.7 dBc (ff cold, code 15).

Operating modes
---------------

.. list-table::
   :header-rows: 1

   * - mode
     - wake
     - sequencer, ready
     - en
     - tmode
     - rfin_p, rfin_n
     - pair
   * - power-down
     - low
     - OFF, low
     - low
     - low
     - both low
     - off, gates held low; injector and detector off, vdet and vdet_ref at vss
   * - wake-up
     - high
     - BIAS (counting), low
     - any
     - any
     - any
     - off; detector and references settle
   * - standby
     - high
     - ON, high
     - low, or high with both inputs low
     - any
     - any
     - off, detector biased
   * - normal
     - high
     - ON, high
     - high
     - low
     - complementary carrier
     - switching
   * - trim
     - high
     - ON, high
     - high
     - high
     - complementary carrier
     - off, injector on

The supply currents of each mode are given under Power-down and wake-up. Power-down is specified with wake, en and tmode low. en and tmode are pulled down inside, and wake is held low by the SoC's logic. A pulled-down pin held high draws its pull-down's current (see Sequencer's supply domain under Operating conditions). In wake-up the pre-driver holds the gates low whatever en and tmode are, since both mode gates need drive_on.

These rules hold at all times:

- The carrier must start and stop with both inputs low.
- en may change only while the carrier runs or while both inputs are low.
- en must fall before the carrier parks.
- tmode is high only at production test. Trim mode also needs en high, and with en low the macro is idle whatever tmode is.
- The code changes only while idle or in trim mode. A code change while the pair switches was not simulated.
- rst_n is low at power-on, and wake rises at least two ref_clk edges after rst_n rises, so that the reset synchroniser has released the sequencer before the count starts.
- ref_clk may stop once ready is low. Stopped in wake-up or standby, the sequencer holds its state.
- wake may fall at any time. bias_on, drive_on and ready then fall together on a ref_clk edge 2 to 3 cycles later, asynchronous to the carrier, and the pair stops mid-cycle; the wake bench covers this at every corner (row wake_vd_peak).

A carrier parked with one input high while en is high holds one switch on. vdd_pa then drives 94 mA through half a winding at tt (187 mA with both inputs high, `make idle-states`, commit 7808afa, before the package), and the next edge releases the stored current as a drain spike that the design review puts at 7 to 9 V, above the 5.0 V limit (doc/design_review.rst, R1). With en low or with both inputs low, both gates are held low by the pre-driver, and the gates' own pull-downs hold them low while vdd is absent. The driver bench drops en and raises it again while the carrier runs, and the drain peaks at 3.71 V around those edges at tt (CI, commit b149f21).

Power-down and wake-up
----------------------

The sequencer (rtl/skitra_seq.sv) passes wake through a two-flop synchroniser on ref_clk. rst_n clears every flop at once, with no clock running, and is released through its own two-flop synchroniser. When the synchronised wake is high, bias_on rises and a counter counts ref_clk cycles; drive_on and ready rise together on the 18th or 19th rising edge after wake rises, which is 17 to 19 clock periods after wake, depending on where wake falls in the period: 0.44 to 0.49 µs at 38.4 MHz, 0.65 to 0.73 µs at 26 MHz and 0.89 to 0.99 µs at 19.2 MHz. When the synchronised wake is low, bias_on, drive_on and ready fall together 2 to 3 cycles after wake falls. Every output is registered and reaches the macro through an hd buffer cell.

.. image:: wake_tt.png

The wake bench runs the whole circuit on transistors behind the package, with the sequencer's RTL in Icarus through d_cosim, and ref_clk at 38.4 MHz from a 50 Ω source: rst_n is pulsed, wake rises, standby runs with no carrier until vdet_ref has been read, a burst at code 7 is cut by wake falling 3 ns before a ref_clk edge, the carrier stops with both inputs low, ref_clk stops on the first edge after ready falls, and the run continues for 1.5 µs in power-down. Figures from CI, commit b149f21, every block extracted. The plot is the wake bench at tt from `make wake-plot` on commit 3d522f9, package included, before the drawing.

.. list-table::
   :header-rows: 1

   * - parameter
     - ss hot
     - ss cold
     - tt
     - ff cold
     - limit
   * - ref_clk edges from wake to ready, the first edge after wake counted as 1
     - 18
     - 18
     - 18
     - 18
     - 18 to 19
   * - wake to ready at 38.4 MHz
     - 0.460 µs
     - 0.461 µs
     - 0.459 µs
     - 0.459 µs
     -
   * - vdet_ref in standby, mean over 20 to 120 ns after ready
     - 0.257 V
     - 0.141 V
     - 0.387 V
     - 0.582 V
     -
   * - vdet_ref at ready against that mean
     - 0.008 mV
     - 0.018 mV
     - 0.020 mV
     - 0.065 mV
     - at most 2 mV
   * - output power in the burst after wake-up, code 7
     - 10.78 dBm
     - 11.14 dBm
     - 11.93 dBm
     - 12.83 dBm
     - at least 10 dBm
   * - peak drain voltage over the wake run, drive_on falling mid-cycle
     - 3.10 V
     - 3.22 V
     - 3.69 V
     - 4.52 V
     - at most 5.0 V
   * - wake falling to drive_on falling, wake 3 ns before an edge
     - 57.6 ns
     - 57.6 ns
     - 57.4 ns
     - 57.3 ns
     -
   * - spread of the falls of bias_on, drive_on and ready
     - 1.20 ns
     - 1.05 ns
     - 0.83 ns
     - 0.61 ns
     -
   * - power-down current after the wake run, ref_clk stopped, at the corner's temperature
     - 0.199 µA
     - 0.0022 µA
     - 0.0051 µA
     - 0.0039 µA
     - at most 1 µA

The power-down current at the end of the wake run is the mean of the vdd and vdd_pa currents at the macro's pins over the last 100 ns of the 1.5 µs tail, plus the sequencer's Liberty leakage at the corner's temperature, which is most of the figure at ss hot (0.164 µA). The pd bench below holds the power-down state alone at 85 °C. Every run of signoff/skitra.toml sets rshunt=1e13, which draws 0.18 pA a node at 1.8 V and can add a few nA to the simulated power-down currents, because three whole-driver runs on the drawn cells could not take their first time steps without it (doc/design_failures.rst). The wake-up settling is fast against the 417 ns between bias_on and ready at 38.4 MHz: in the plotted run vdet_ref overshoots by about 0.2 V and settles within about 100 ns of bias_on at tt (read off the plot).

Supply current of each pin in each mode at each locked corner, taken at the macro's pins behind the package. Power-down has every input low and no clock (pd bench, at 85 °C). The pd bench holds a second die, skitra_rf without the sequencer, whose bias_on and drive_on are left open and held only by the macro's pull-downs, and row pd_current_hot takes the larger of the two dies. Standby is the wake bench's window after ready and before the burst. Normal mode is the trim bench's supply power at the fused code over the supply voltage, and trim mode is the trimmode bench at code 7 and 1.8 GHz. Every block is extracted in every run.

.. list-table::
   :header-rows: 1

   * - mode, supply
     - ss hot
     - ss cold
     - tt
     - ff cold
     - source
   * - power-down at 85 °C, vdd (simulated)
     - 0.022 µA
     - 0.022 µA
     - 0.074 µA
     - 0.323 µA
     - CI, commit b149f21
   * - power-down at 85 °C, sequencer on vdd (Liberty estimate)
     - 0.164 µA
     - 0.164 µA
     - 0.030 µA
     - 0.254 µA
     - CI, commit b149f21
   * - power-down at 85 °C, vdd_pa
     - 0.011 µA
     - 0.011 µA
     - 0.024 µA
     - 0.054 µA
     - CI, commit b149f21
   * - power-down at 85 °C, total
     - 0.198 µA
     - 0.198 µA
     - 0.128 µA
     - 0.631 µA
     - CI, commit b149f21
   * - power-down at 85 °C, die with bias_on and drive_on open, vdd and vdd_pa
     - 0.033 µA
     - 0.033 µA
     - 0.098 µA
     - 0.376 µA
     - CI, commit b149f21
   * - standby, vdd
     - 0.348 mA
     - 0.300 mA
     - 0.476 mA
     - 0.654 mA
     - CI, commit b149f21
   * - standby, vdd_pa
     - 12.8 nA
     - 2.2 nA
     - −2.7 nA
     - −10.8 nA
     - CI, commit b149f21
   * - normal at the fused code, vdd
     - 25.3 mA
     - 24.2 mA
     - 30.0 mA
     - 33.6 mA
     - CI, commit b149f21
   * - normal at the fused code, vdd_pa
     - 23.2 mA
     - 24.0 mA
     - 26.1 mA
     - 31.3 mA
     - CI, commit b149f21
   * - trim mode at code 7, vdd
     - 1.99 mA
     - 1.90 mA
     - 2.37 mA
     - 2.80 mA
     - CI, commit b149f21
   * - trim mode at code 7, vdd_pa
     - 1.92 mA
     - 1.95 mA
     - 2.78 mA
     - 3.88 mA
     - CI, commit b149f21
   * - a pulled-down pin (en) held at vdd, at 85 °C
     - 14.0 µA
     - 14.0 µA
     - 17.2 µA
     - 21.4 µA
     - `make supply-currents`, commit 17f95ac, before the package

The die with open enables draws the same current as the die in power-down to within 1 nA, less the sequencer, whose domain is taken to be off. The vdd_pa current in standby is below the resolution of the mean over the standby window and comes out at up to 13 nA of either sign. The sequencer's part of the power-down current is a Liberty estimate: the run synthesises the RTL in its own folder onto sky130_fd_sc_hd, takes the hd Liberty corner of the same process nearest in temperature and supply (at 85 °C: ss_100C_1v60, tt_100C_1v80 and ff_100C_1v95) and sums the cells' leakage. It is not a simulation of the cells, and the wake and pd benches print a note under their figures that says so and names the Liberty file. Each pulled-down pin is a res_high_po of about 100 kΩ to vss, so a pin held high draws 14 to 21 µA at 85 °C, two orders above the power-down current. The power-down rows hold en, tmode, bias_on and drive_on low.

The sequencer is hardened apart from the macro by the stock OpenROAD flow on sky130hd (flow bench, CI, commit b149f21). The slacks and violations come from its routed layout, timed with the hd Liberty corners, and the checks from the seq bench on the RTL in Icarus. Its routed block is 33 cells:

.. list-table::
   :header-rows: 1

   * - figure
     - value
     - limit
   * - setup and hold slack at ss_n40C_1v60, 5 % derate, ref_clk at 50 MHz
     - 3.27 ns, 0.644 ns
     - at least 0
   * - setup and hold slack at ff_n40C_1v95, 5 % derate
     - 3.81 ns, 0.157 ns
     - at least 0
   * - routing and antenna violations
     - 0, 0
     - 0
   * - cells, of which flip-flops
     - 33, 11
     -
   * - seq bench: cycle checks against the reference model, failures, unknown outputs
     - 40133, 0, 0
     - at least 10000, 0, 0

.. image:: seq_layout.png

Production trim
---------------

The tank is trimmed once at test, in trim mode. The pair's gates are held low, and the injector switches a fixed tail current between the drains, so the voltage on the secondary follows the tank's impedance at the carrier frequency. Every code from 0 to 15 is read twice, with the carrier at 1.71 GHz and at 1.89 GHz (1.8 GHz ± 5 %), and each reading is vdet − vdet_ref. The difference of the two readings (1.71 GHz minus 1.89 GHz) rises through zero with code, because the low codes resonate high and read more at 1.89 GHz. The tester interpolates the difference against code to its zero crossing, subtracts the typical offset between the crossing and the zero-phase code, and fuses the nearest code. An offset of vdet against vdet_ref and the detector's gain and law cancel in the balance, since the detector is monotonic.

.. image:: trim_balance.png

The upper plot gives the difference against code at each corner, with its crossing dashed, and the lower plot the zero-phase resonance error of each code, with the ±3 % band shaded. The stars mark the code fused. Source: trim-mode bench at every code and both frequencies and tank bench at every code, extracted, `make trim-records`, commit a48e04c, before the package (doc/runs/trim_records_*.txt). In the table below the crossing of the whole record comes from that run. The zero-phase code, the code fused, its resonance error and the slope of the difference come from the trim bench in CI, commit b149f21, where the slope is fitted to the transistors' readings at the fused code and its neighbours.

.. list-table::
   :header-rows: 1

   * - corner
     - zero-phase code
     - crossing of the whole record, before the package
     - code fused
     - its resonance error
     - code nearest 1.8 GHz
     - slope of the difference at the crossing
   * - ss hot
     - 2.98
     - 3.84
     - 3
     - −0.04 %
     - 3
     - 1.51 mV a code
   * - ss cold
     - 3.07
     - 3.86
     - 3
     - +0.15 %
     - 3
     - 1.85 mV a code
   * - tt
     - 6.65
     - 7.51
     - 7
     - −0.51 %
     - 7
     - 2.49 mV a code
   * - ff cold
     - 11.76
     - 12.65
     - 12
     - −0.29 %
     - 12
     - 3.23 mV a code

In the record before the package the crossing lay 0.42 to 0.58 codes above the zero-phase code of the same run, and in the trim bench on the drawn macro the model's crossing lies 0.41 to 0.58 codes above the zero-phase code (CI, commit b149f21). Over every code, both frequencies and the four corners the readings lie between 9.2 mV (ss hot, code 15, 1.89 GHz) and 90.5 mV (ff cold, code 7, 1.89 GHz), and the pair's gates stay below 6.1 mV. At tt and code 7 rfout carries 172 mV at 1.71 GHz and 177 mV at 1.89 GHz, and the readings are 45.5 and 46.9 mV (`make trim-records`, commit a48e04c, before the package). On the drawn macro with the package the trim bench reads 46.5 and 47.4 mV there. The trimmode bench at 1.8 GHz and codes 0, 7 and 15 reads 11.6 mV (ss hot, code 15) to 85.6 mV (ff cold, code 7), with the pair's gates below 6.5 mV (rows trim_reading and trim_gates_low, CI, commit b149f21). The difference is not monotonic far from its crossing at ff cold, where it dips by 0.20 mV from code 0 to code 1, which the tester accepts.

Record
~~~~~~

A record is a CSV file with the header ``code,freq_hz,vdet_v,vdet_ref_v`` and one row for each code from 0 to 15 at each of the two frequencies, 32 rows in any order. Lines starting with ``#`` may precede the header. Voltages are in volts and frequencies in hertz.

::

    code,freq_hz,vdet_v,vdet_ref_v
    0,1710000000,0.42267,0.38677
    0,1890000000,0.43633,0.38672
    ...

Tester
~~~~~~

::

    python3 -m skitra.tester RECORD [--template FILE]

The tester prints ``code = N`` and exits 0, or prints its reason and exits non-zero. The template (skitra/tables/trim_template.csv) holds the offset between the crossing and the zero-phase code (0.467 codes) and the step s by which (1.8 GHz/f)² of the zero-phase resonance grows a code near 1.8 GHz (0.0306). It is generated from the log of the trim bench at tt (``python3 -m skitra.trimbench template LOG``), and the sign-off run fails (row trim_template) when the model's offset at tt drifts from it by more than 0.1 codes. The template in use comes from the trim bench with the pair and the bank extracted, before the package (commit 6241cd2). On the drawn macro the offset at tt is 0.525 codes and the step 0.0306, 0.059 codes from the template (row trim_template, CI, commit b149f21).

A die fails when:

- the difference crosses zero more than once, or falls through zero,
- the readings at both frequencies span less than 1 mV over the codes (injector dead),
- the zero-phase code z lies below −0.5 or above 15.5 and the end code e would resonate more than 2 % away from 1.8 GHz, at f = 1.8 GHz · (1 + (e − z)·s)^−1/2 (with no sign change the crossing is extrapolated from the two end codes),
- the record or the template is missing or garbled.

A zero-phase code beyond the range but within 2 % fuses the end code.

Test time
~~~~~~~~~

A die takes 32 readings. The trim-mode bench starts each reading from rest with the carrier at its frequency, and averages vdet and vdet_ref over carrier cycles 45 to 54 (26 to 32 ns at 1.71 GHz). How much earlier the reading settles was not simulated. The detector's attack from −12 to 12 dBm is 3.55 ns at tt and 4.98 ns at ss hot into 10 pF (detector bench, extracted, CI, commit b149f21). The tester script takes 0.3 s on one record (`time python3 -m skitra.tester tests/cases/trim_tt.csv` on the project's build machine), most of it Python's start-up. The time that the tester needs to set each code and frequency and to measure two DC voltages depends on the tester and is not given here, and neither is the time to blow the fuses.

Detector
--------

The detector reads the carrier's amplitude at rfout. vdet rises with the delivered power, and vdet_ref is a replica without RF input that follows vdet's offset with supply, process and temperature. The reading is vdet − vdet_ref.

.. image:: detector_curve.png

The level on the horizontal axis is the power that the source delivers into the 50 Ω load with the detector connected, with the detector's loading of 0.04 to 0.06 dB not subtracted. vdet_ref is taken at the −12 dBm level and moves by at most 0.6 mV over the levels. ss hot and ss cold give the same curve at the same temperature, since they differ only in temperature, the drain supply and the transformer, and the detector bench holds neither of the last two. Source: detector bench at −20, 25 and 85 °C at each corner, schematic, `make bench-corners`, commit 7808afa, before the package (doc/runs/detector_corners.txt).

.. list-table::
   :header-rows: 1

   * - delivered power
     - tt, −20 °C
     - tt, 25 °C
     - tt, 85 °C
     - ss, 85 °C
     - ff, −20 °C
   * - −12 dBm
     - 12.9 mV
     - 11.5 mV
     - 10.0 mV
     - 9.5 mV
     - 13.7 mV
   * - 0 dBm
     - 115.0 mV
     - 109.4 mV
     - 102.2 mV
     - 97.1 mV
     - 121.4 mV
   * - 4 dBm
     - 208.6 mV
     - 201.4 mV
     - 192.0 mV
     - 183.1 mV
     - 219.4 mV
   * - 10 dBm
     - 475.2 mV
     - 464.8 mV
     - 450.8 mV
     - 433.0 mV
     - 495.6 mV
   * - 12 dBm
     - 617.8 mV
     - 605.9 mV
     - 589.8 mV
     - 568.2 mV
     - 642.0 mV

.. list-table::
   :header-rows: 1

   * - parameter
     - value
     - source
   * - vdet_ref at tt, −20, 25 and 85 °C
     - 0.338, 0.387, 0.451 V
     - schematic
   * - vdet_ref over the corners and temperatures
     - 0.144 to 0.673 V
     - schematic
   * - rise of vdet from 4 to 12 dBm
     - 0.404 V at tt, 25 °C, at least 0.385 V (ss hot)
     - schematic
   * - conversion error through the curve at tt, 25 °C, 4 to 12 dBm, tt from −20 to 85 °C
     - 0.41 dB at most
     - schematic
   * - same, over every corner and temperature
     - 0.79 dB at most (ss, 85 °C)
     - schematic
   * - attack, −12 to 12 dBm
     - 3.1 ns at tt, 4.3 ns at ss hot
     - schematic
   * - loading of rfout
     - 0.047 dB at tt, 0.040 to 0.056 dB over the corners and temperatures
     - schematic
   * - vdd current
     - 0.44 mA at tt, 0.28 to 0.64 mA over the corners and temperatures
     - schematic
   * - largest voltage across a 1.8 V device at 13 dBm
     - 1.49 V (ss cold)
     - schematic

Every figure in both tables comes from `make bench-corners`, commit 7808afa, before the package and before the detector gained its power-down switches (doc/runs/detector_corners.txt). The detector bench has no package. The conversion error is the largest difference between the power that a reading converts to through the curve taken on the schematic at tt and 25 °C (skitra/tables/detector_curve.csv) and the delivered power, from 4 to 12 dBm. The specification's stretch goal is 1.5 dB across temperature. The replica cancels most of the drift with temperature. From −20 to 85 °C at tt vdet_ref rises by 113 mV, while the reading at 12 dBm falls by 28 mV.

On the drawn detector, extracted, the detector bench at the four corners and at tt from −20 to 85 °C gives an attack of 3.55 ns at tt and 4.98 ns at ss hot, a rise of 0.391 V at tt and 0.373 V at ss hot, and vdet_ref of 0.339, 0.387 and 0.452 V at tt from −20 to 85 °C (CI, commit b149f21). It reads 584 mV at 12 dBm at tt and 25 °C, where its schematic read 606 mV (CI, commit 6237e7e, before the drawing), so its conversion error through the schematic's curve is 0.37 dB at tt and 25 °C, 0.77 dB at most at tt from −20 to 85 °C (row detector_accuracy), and 1.14 dB at most over every corner (ss, 85 °C). It loads rfout by 0.045 dB at tt, draws 0.44 mA from vdd at tt, and puts at most 1.50 V across a 1.8 V device at 13 dBm (ss cold).

Layout
------

Every block of skitra_core is drawn as a cell of its own by the gdstk scripts in layout/ into build/gds/ (`make layout`). Each cell that carries dp and dn is an exact mirror image about its vertical axis, with the dp half on the left. The lower edge of the pair and the bank faces the pre-driver and the trim pins, and the upper edge faces the transformer's ports. vss is the only net that taps the substrate in every cell. The ports, metals, current densities, pictures and wiring capacitance of each cell are given in doc/layout.md.

.. list-table::
   :header-rows: 1

   * - cell
     - size
     - area
     - contents
   * - skitra_pair
     - 184.8 × 23.4 µm
     - 4,324 µm²
     - one diffusion row, 100 fingers of 10 µm a side, a shared source strip on the axis, a dummy finger at each end, p+ tap ring
   * - skitra_bank
     - 151.6 × 62.2 µm
     - 9,430 µm²
     - bits 0 to 2 in the lower row (10, 20 and 40 fingers of 11 µm a side), bit 3 in the upper row (80 fingers a side), MIM units of 6.3 × 6.3 µm above each switch (1, 2, 4 and 8 units)
   * - skitra_predrv
     - 184.8 × 54.0 µm
     - 9,978 µm²
     - the two chains as mirror images directly below the pair, each last stage under its half of the pair's gate bus
   * - skitra_inj
     - 56.6 × 33.4 µm
     - 1,890 µm²
     - the steering pair above one row of 66 equal fingers, 60 for the tail and 6 for the reference diode, on the macro's axis at the drain buses
   * - skitra_det
     - 111.3 × 36.4 µm
     - 4,051 µm²
     - the detector path and its replica drawn alike 40 µm apart, at the macro's upper right corner near rfout
   * - skitra_bank_bias
     - 136.7 × 5.3 µm
     - 722 µm²
     - the bit inverters on the axis and each bit's two 50 µm resistors, below the bank
   * - skitra_decap
     - 185.5 × 128.7 µm
     - 23,870 µm²
     - one decoupling unit, seven rows of 67 fingers of 15 × 2 µm under a MIM of 30 units, placed three times on each supply; tiles abut side by side and stacked
   * - skitra_tank
     - 19.7 × 12.3 µm
     - 241 µm²
     - the two fixed tank MIMs on one plate on vss

.. image:: layout_pair.png

.. image:: layout_bank.png

Every cell is clean in the kit's KLayout deck and in Magic's full rules, matches its schematic in LVS (Magic and netgen), and has at least one row of its own at every corner in signoff/core.toml, whose benches simulate Magic's extraction finger by finger. In CI on commit b149f21, `signoff run signoff/core.toml` ended with SIGNOFF PASS on the 8 cells and 16 rows, and LVS caught the planted fault of the bank (doc/runs/ci_core.txt). The rows and their worst figures are listed in doc/layout.md. The metal is sized by hand for 1 mA/µm of average current on met1 and met2.

signoff/skitra.toml simulates every drawn cell from signoff's own extraction with parallel devices merged by layout/extract.py. The block benches that run in both configurations (predrv, detector and tank) give the same figures merged and finger by finger to within 1 part in 10⁵ (CI, commit b149f21). The merged driver and wake decks gave the finger-by-finger figures when only the pair and the bank were drawn (`make deck-times`, commit 69f8efa, before the drawing, doc/layout.md).

The seven cells other than the decoupling cover 30,636 µm², and the six decoupling tiles 143,220 µm², so the cells alone take 0.174 mm² before the wiring between them. The decoupling tiles alone exceed the 0.12 mm² area target of the macro. The top that places the cells and draws the wiring between them is not drawn yet, so skitra_core has no outline, LEF or pin placement, and the wiring between the cells is still the estimate of spice/skitra_wires.spice (20 fF on each of ip and in for the taps' route round the pair and the bank to the injector, 20 fF on each drain, 10 fF on each gate, 50 fF on the centre tap and on rfout).

Not verified
------------

- The driver model was compared with the transistors at the four locked corners only, and not at the crossings of the ranges. Its drain peak is the steady one, and the transistors' whole-run peak, with the carrier's start and stop, was not modelled.
- The transformer is a lumped model with an assumed coupling between its halves. No transformer was drawn or extracted, and Magic extracts no inductance.
- Every block of skitra_core is drawn and checked by DRC and LVS as a cell of its own, but the top that places and wires the cells is not drawn. The wiring between the cells is an estimate, the pull-downs on bias_on and drive_on are simulated from schematic, no layout of the whole macro has been checked by DRC or LVS, and the 0.12 mm² area target is exceeded by the decoupling alone. The sequencer is routed apart by the stock flow and its block is not joined to the macro.
- With every block drawn, the whole-driver decks ran on the merged extraction only. Merged and finger-by-finger extraction were compared on the block benches, and on the driver and wake decks only while the pair and the bank alone were drawn.
- The kit's MOS models are quasi-static with no gate resistance, and the extraction holds capacitance only, so every bench sees the decoupling's MOS capacitors as ideal capacitors. Their series resistance was added by hand in `make decap-esr` at tt and ss hot only, before the drawing (doc/decoupling.rst).
- Every whole-driver figure holds for the one package model under Operating conditions. Other bond counts, bond lengths and board decoupling were not simulated.
- Isolation cells between the sequencer and the macro were not simulated. The pd bench leaves bias_on and drive_on open instead, at 85 °C only.
- Normal mode was simulated at 1.8 GHz into 50 Ω only. Bandwidth, load mismatch, harmonics above the fifth at the load, spectral purity and noise were not simulated.
- Mismatch was run at tt only, over 10 fixed-seed samples. The crossings of the ranges were run once outside the sign-off, before the package.
- The detector bench runs the drawn detector alone on a 50 Ω source at 1.8 GHz, and not at the trim frequencies of 1.71 and 1.89 GHz. The curve that converts a reading to power (skitra/tables/detector_curve.csv) is the schematic's and was not taken again on the drawn detector. How fast vdet falls when a weaker reading follows a stronger one was not simulated, since each trim reading starts from rest.
- The idle states and both supply orders were held at tt only, as static states, on the circuit before the package, and no supply ramp was simulated.
- The sequencer runs as RTL in Icarus in every analog bench; its gate-level netlist was timed by the flow but not simulated. Its leakage is a Liberty estimate. The wake bench runs ref_clk at 38.4 MHz only, which leaves the analog the shortest settling time; the wake times at 19.2 and 26 MHz follow from the same count and were not simulated.
- Power-down was held at 85 °C at the four process corners and at the end of the wake run at each corner's own temperature; no supply ramp into or out of power-down was simulated.
- Device reliability (hot-carrier ageing, oxide stress at the drain peaks), electromigration beyond the hand sizing in doc/layout.md, and ESD were not checked.
