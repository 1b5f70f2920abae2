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

The detector and replica are one kit instance each (16 um / 2 um, two
fingers, m = 20, 640 um2 a side) at about 11 uA, folded 1:1 through
strong-inversion PMOS mirrors (11 um / 1.5 um) and a cascoded NMOS sink
(18 um / 6 um, m = 3, under 40 um / 2 um cascodes). The gate divider is a
740 fF MIM coupling capacitor against a 1.25 pF MIM shunt and the
detector's own gate capacitance (about 1.4 pF). The gate resistors are
5 kohm, and vgb comes from 22 detector units carrying 8 uA of PTAT current.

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
     - 65 kohm, 38 kohm, 3.6 kohm, 31 kohm
     - section 3.11
   * - Swing DAC span
     - 0.7 to 1.35 of mid code
     - 0.6 to 1.37 of mid code (swing at -8 dBm, s = 0, 7, 15)
     - scratch RF runs at tt, z = 8
   * - Input shunt resistance at 2.44 GHz
     - 215 kohm in the first cut
     - 26.5 kohm, because C_c grew from 80 to 740 fF
     - ``input`` at tt
   * - Untrimmed zero level, 8 samples, z = s = 8
     - 10 mV sigma or less at the trimmed gain
     - 7.2 mV sigma (163.7 to 184.6 mV)
     - ``untrimmed`` at tt

2 Simulation cost
=================

The first cut had 192 MOS instances. Parallel units of one function are now
one kit instance with m, one instance for each side of a ratio, which left
109 (113 with the sink cascodes of section 3.11). One RF reading (1.5 us of no-RF settling and then the carrier) was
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
   * - 109 MOS, trapezoidal, reltol 1e-4
     - 200 ns
     - 23.1 s

The trapezoidal method read -8 dBm within 0.4 mV of both methods at
reltol 1e-5, while gear at reltol 1e-4 read 2.3 to 2.8 mV low and took 1.6
times as long, so every command bench uses it and says so. The decks keep
gear from the configuration.

The carrier runs 200 ns rather than the planned 150 ns. At the slow corner
the fold and load nodes settle with about 30 ns, so a 150 ns reading at
-8 dBm still moved 1.2% in its last 25 ns, and the benches refuse a reading
that moves more than 1% of its rise in that time.

3 Design failures
=================

Each failure below was met in a run named with it, and is kept with its
cause and fix. Figures are from the schematic.

3.1 Detector above weak inversion
---------------------------------

The resized cut carried over from the first cut (12 um / 1 um detector
units against an 8 um / 1 um vgb diode) drew 2.94 uA a unit, 11.8 uA a
side, with gm U_T / I_D of 0.77. The detector sits at V_DS 0.65 V and the
diode at 0.19 V, and at L = 1 um the higher drain voltage raises the
current density 1.9 times. The swing was then so large that the trim ended
on s = 0 and z = 15 (``law`` at tt). The detector and the vgb diode are now
made of the same 16 um / 2 um unit, the density ratio (1.62) is counted in
their unit counts, and the inversion level is read from gm n U_T / I_D on
the detector itself with the measured n of 1.19.

3.2 Divider set by the gate
---------------------------

With 512 um2 of detector a side, the gate capacitance in weak inversion
(about 1.1 pF) against the 80 fF coupling capacitor gave k = 0.114 and only
29 mV at -8 dBm and s = 8 (scratch RF run, tt). The coupling capacitor was
resized for k = 0.22, and section 3.5 adds the MIM shunt.

3.3 Offset against the swing
----------------------------

The detected current at -8 dBm is only about 12% of N I_D, so every
mirror's error is magnified about eight times at the load. With N = 3 at
3.3 uA a side, the estimate was 19 mV sigma at the load (6 mV from the
detector pair and 12 mV from each PMOS mirror), against the 10 mV that the
zero DAC allows. The fold ratio is now 1 with 11 uA a side, the PMOS mirrors
run in strong inversion, and the sink is long and wide, with its cascode
keeping that area off the fold node (section 3.11). The untrimmed bench reads
7.2 mV sigma at z = s = 8, whose swing is within 4% of the trimmed one.

3.4 Slow tail after the carrier starts
--------------------------------------

The gate capacitance of the detector is nonlinear, so the carrier shifts the
mean gate voltage and R_b restores it, drawing charge from vgb. With R_b at
50 kohm the output was still rising 150 ns after the carrier started, and a
-8 dBm reading came out 12.7% low against one taken after 900 ns (scratch
run, tt). The envelope step also showed the tail (64.8 ns rise at tt). R_b
is now 5 kohm, so the gate recovers in about 15 ns, and the vgb diode carries
8 uA, so vgb recovers in about 27 ns. The vgb decoupling fell from 1 pF to
0.3 pF, which still holds the carrier on vgb under 1 mV.

3.5 Swing lost at 85 C
----------------------

At tt the swing at -8 dBm with codes held fell 1.6 dB from 27 to 85 C, with
the detector already at IC 0.08. About 0.77 dB is the 1/T of a PTAT-biased
weak-inversion detector. About 0.6 dB comes from the divider: the detector's
gate capacitance rises by about 10% as the PTAT current raises its
inversion level, and k fell from 0.221 to 0.198. The remaining 0.2 dB is the
inversion-level factor and the falling density ratio of section 3.1 (1.37
to 1.29 between 27 and 85 C at L = 2 um). Three changes were tried, each in
a scratch run at tt, z = s = 8, 0/27/85 C:

1. Inversion level alone (IC 0.08, R_b 50 kohm): -1.62 dB at 85 C.
2. Detector current shaped as 2.2 PTAT less 1.2 reference, which rises 33%
   faster than PTAT: -1.59 dB. The extra current raised the gate
   capacitance and the inversion level, and the divider lost what the
   current gained. At the slow corner the shaped current fell to 0.19 uA,
   because the PTAT current is 0.63 uA there, so the shaping was removed.
3. A 1 pF MIM shunt beside the gate, so the gate is half of the divider's
   shunt arm, with R_b at 10 kohm: -1.36 dB.

The third change is kept. In the mismatch run at tt and 85 C the gain hold
reads -1.37 to -1.56 dB (``hold`` in the sign-off run), inside the 2 dB
row but above the plan's 1.0 dB line for the drift. A larger MIM shunt would lower the
divider's share further, at the cost of more input capacitance on the PA
line.

3.6 Output buffer offset and headroom
-------------------------------------

The five-transistor follower's output is 6.9 mV above its input at 0.12 V
and 5.2 mV below it at 0.42 V at tt, and up to 8 mV at the corners (scratch
DC runs of ``bench/buf_dc.sp``). The mirror diode sits at its V_GS (0.27 V)
while the output follows the input, and the lv NMOS lose 0.3 to 0.6 of their
current per volt of drain voltage at any length from 0.5 to 16 um, which
holds the loop gain near 30. More than ten sizings did no better. The error
is mostly a gain error of 3 to 4% that the trim absorbs, but the review's
1 mV check at slow and -5 dBm is not met. At ss, 1.08 V and 0 C the input
pair needs V_SG of 0.65 to 0.72 V, so at a 0.42 V input the tail keeps only
35 mV and half its current, and the unity-gain frequency falls from 15.7 to
9.1 MHz. It adds only about 3 ns to the rise at slow, which the core sets
(section 3.11).

3.7 Start-up with the larger gate networks
------------------------------------------

Once both gate networks hung on vgb, 1 uA could not charge them within 1 us
at slow (1.53 us). A comparator on a copy of the vgb diode now switches a
4 uA PTAT boost onto vgb until the diode carries 85% of its current. With
the vgb diode at 8 uA, start-up takes 0.55 us at slow (``startup``).

3.8 Systematic current at the fold node
---------------------------------------

The PMOS copy runs at a higher V_SD than its diode and the sink output at a
lower V_DS than its diode, so the fold node carries a systematic 0.2 to
0.6 uA that moves with the fold voltage (scratch op runs). It is up to a
third of the zero current, and the zero DAC's base current is cut to make
room for it. Before the sink was cascoded (section 3.11) its output
conductance also set the fold node's resistance, and the swing DAC spanned
only 0.66 to 1.29 of its mid code.

3.9 Power-down paths
--------------------

The core's supply switch leaked 13 nA at fast when 4 um wide, over the
plan's 8 nA for one path. It is 3 um wide for the 46 uA that the core now
draws (a 30 mV drop), about 10 nA, and the whole circuit draws 34 to 42 nA at fast with the
reference excluded (``pd``).

3.10 Bench faults
-----------------

- ngspice's reset restores the deck's options, so a method set once was
  silently lost and gear and trapezoidal runs agreed exactly. The method is
  set again after every reset.
- The first rise record began at 1.40063 us instead of 1.4 us and the
  window average failed. The low level is read from the first stored point.
- A test body that set a global variable emptied the list of listed misses.
  The runner keeps its state in its own namespace.
- An AC run started from an operating point can find the PTAT cell's
  zero-current state. The input and stability decks compare the operating
  point with a transient and print no figure when they differ.
- A reversed swing code whose reading started above target ended on s = 1,
  off the rail, and passed. The trim now checks the direction on two codes
  it has already read and fails with "reading falls as the code rises".

3.11 Rise time at the slow corner
---------------------------------

The envelope step took 63.9 ns at slow against the 60 ns row (46.5 ns at
tt, 35.5 ns at fast, sign-off run before the change). At slow the load node
alone took 62 ns and the buffer added about 3 ns, so the fold and load
nodes set it. Three changes were tried, the first two in scratch runs read
as the small-signal bandwidth from the detector drain to vout at ss, 1.08 V
and 0 C:

1. Shorter PMOS mirrors (1.5 um) without the bypass MIM, with the detector
   at 11 uA: the detector diode's pole rose from 15.6 to 23.4 MHz and the
   bandwidth at tt from 7.8 to 9.0 MHz. This change is kept.
2. Every current and device of the signal path scaled by 1.35 and the
   resistors by 1/1.35: the bandwidth at slow stayed at 6.9 MHz, because
   the fold node's capacitance is mostly the sink's drain and grows with the
   sink's width. This change was not kept.

   Removing the two 15 fF wire loads of the fold and load nodes raised
   the bandwidth by 13%, which shows how little capacitance these nodes
   carry beyond the sink. The sink's output conductance (about 5 uS) also
   took a third of the signal current, so R_L had to be larger than the
   swing needs.
3. Both sides of the sink cascoded, and every device of the signal path
   drawn with two fingers, which halves its drain area. The cascode keeps
   the sink's drain capacitance and conductance off the fold node, the
   whole signal current reaches R_L, and R_L fell to 0.7 of its value for
   the same swing. This change is kept: the rise at slow is 49.3 ns (``rise``
   in the sign-off run).

3.12 Finger count of the vgb diode
----------------------------------

With the detector drawn with two fingers and the vgb diode with one, the
detector current fell from 10.9 to 6.9 uA at the same vgb (scratch op run,
tt). The diode and the comparator copy of its current now use the same
two-finger unit as the detector, so the current ratio is a ratio of unit
counts again.

3.13 Cascode bias at the hot corner
-----------------------------------

The first cascode bias was a long narrow diode in strong inversion. Its
V_GS falls more slowly with temperature than the weak-inversion cascodes',
so at fast and 85 C the bottom devices sat at 0.13 V and the output cascode
kept only 0.10 V at the zero level (3.2 U_T). As the carrier raised the
fold node the cascode left its triode edge and the sink took back part of
the signal, which read -20 dBm 0.63 dB low and -5 dBm 1.09 dB high, against
the 1.0 dB law row (``law`` at fast). vcas now comes from a diode of the
cascodes' own length (3 um / 2 um at 2 uA), which puts the bottom devices at
63 mV at tt and 84 mV at fast and leaves the output cascode 0.15 V there.

3.14 Wake through the zero DAC bias
-----------------------------------

With the zero DAC's units at 1.25 um / 13 um and its base at 4.1 um / 14 um,
their gates added up to about 300 um2, and the 1 uA vbz diode took 2.3 us
to pull them down from the supply at slow, against the 2 us wake row
(``wake`` at slow, the zero level settling last). The units are now
0.6 um / 6.24 um and the base 1.6 um / 6.83 um, with the same ratios and a
quarter of the gate area, and the zero level settles 0.70 us after enable
at slow (``wake``).

4 Sign-off runs
===============

The table below gives the time of whole sign-off runs of the same circuit
on this 8-core machine. Each ended SIGNOFF OPEN, with only the items of
signoff/pending open.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Run
     - Time
   * - ``signoff run signoff/kited.toml``, all 8 cores
     - 572 s in its specification check
   * - ``signoff run signoff/kited.toml -j 2``
     - 2121 s in its specification check
   * - ``bash .ci/run`` on a fresh clone, all 8 cores
     - 564 s wall time (tests and sign-off)
