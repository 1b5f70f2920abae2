==============
 Design notes
==============

These notes keep the numbers of the KITED schematic that differ from the
plan, the cost of its simulations and every design failure met so far with
its cause and fix. Figures come from the schematic. Each names the run that
made it: ``signoff sim signoff/kited.toml BENCH --corner C`` for one bench, or
a scratch ngspice deck on the same cells and models where the note says so.

1 Circuit as built
==================

The detector and replica are one kit instance each (16 um / 2 um, m = 20,
640 um2 a side) at about 11 uA, folded 1:1 through strong-inversion PMOS
mirrors (11 um / 1.5 um) and a long NMOS sink (18 um / 6 um, m = 3). The
gate divider is a 740 fF MIM coupling capacitor against a 1.25 pF MIM shunt
and the detector's own gate capacitance (about 1.4 pF). The gate resistors
are 5 kohm, and vgb comes from 22 detector units carrying 8 uA of PTAT
current.

The table below lists the numbers that differ from the plan.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Quantity
     - Plan
     - As built
     - Source
   * - Slope factor n of the long lv NMOS (16 um / 2 um, V_DS 0.74 V)
     - 1.15
     - 1.19 (gm U_T / I_D peaks at 0.8415 in deep weak inversion)
     - scratch DC sweep, tt, 27 C
   * - Detector inversion level
     - 0.1 or less
     - gm n U_T / I_D = 0.92, IC about 0.09 at 10.9 uA
     - scratch transient, tt, 27 C, no RF
   * - Detector to vgb diode current density at equal V_GS
     - 1
     - 1.62 (V_DS 0.64 V against 0.12 V, drain-induced barrier lowering)
     - scratch transient, tt, 27 C
   * - Fold ratio N and detector current
     - 3, 4 uA
     - 1, 11 uA
     - section 3.3
   * - Divider k
     - 0.23 or less
     - 0.219 at -8 dBm (gate over tap amplitude)
     - scratch RF run, tt, 27 C, z = 8, s = 8
   * - Gate resistor R_b
     - 50 kohm
     - 5 kohm
     - section 3.4
   * - R_L at s = 7.5, R_0, R_u, R_s
     - set from the first cut
     - 93 kohm, 54 kohm, 5.2 kohm, 44 kohm
     - section 3.5
   * - Output resistance of the fold node
     - well above R_s + R_L
     - about 200 kohm (the sink's), so the swing DAC spans 0.66 to 1.29 of
       mid code
     - scratch RF runs at s = 0, 7, 15
   * - Untrimmed zero level, 8 samples, z = s = 8
     - 10 mV sigma or less at the trimmed gain
     - UNTRIMMED_SIGMA
     - ``untrimmed`` at tt

2 Simulation cost
=================

The first cut had 192 MOS instances. Parallel units of one function are now
one kit instance with m, one instance for each side of a ratio, which leaves
109. One RF reading (1.5 us of no-RF settling and then the carrier) was
timed on one thread with the same models and stimulus.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Netlist and method
     - Carrier run
     - Time
   * - First cut, 192 MOS, gear, reltol 1e-4
     - 150 ns
     - 50.0 s
   * - As built, 109 MOS, trapezoidal, reltol 1e-4
     - 200 ns
     - 23.1 s

The trapezoidal method read -8 dBm within 0.4 mV of both methods at
reltol 1e-5, while gear at reltol 1e-4 read 2.3 to 2.8 mV low and took 1.6
times as long, so every command bench uses it and says so. The decks keep
gear from the configuration, because they carry no carrier.

The carrier runs 200 ns rather than the planned 150 ns. At the slow corner
the fold and load nodes settle with about 30 ns, so a 150 ns reading at
-8 dBm still moved 1.2% in its last 25 ns, and the benches refuse a reading
that moves more than 1% of its rise in that time.
