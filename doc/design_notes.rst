==============
 Design notes
==============

These notes keep the numbers of the KITED schematic that differ from the
plan, the cost of its simulations and every design failure met so far with
its cause and fix. Section 1 describes the circuit as it now stands,
section 7 the second revision of the core that brought it there, and
section 8 the temperature, supply and run-time work that followed,
section 9 the averaging mode and section 10 the return of every resistor
to rhigh. Sections 3 and 4 keep the first revision's record on the schematic, and
sections 5 and 6 its drawn core and model on the extracted core. Each
figure names the run that made it: ``signoff sim signoff/kited.toml BENCH
--corner C`` for one bench, or a scratch ngspice deck on the same cells
and models where the note says so.

1 Circuit as built
==================

The detector and replica are one kit instance each (16 um / 1 um, two
fingers, m = 10, 160 um2 a side) at about 10 uA, each under an NMOS
cascode (4 um / 0.5 um, m = 4) whose gate comes from a bias stack that
holds the drains near vgb. They fold 1:1 through strong-inversion PMOS
mirrors (16 um / 2.2 um) and a cascoded NMOS sink (18 um / 3 um, m = 3,
under 40 um / 2 um cascodes). One gate network serves the line tap (rf)
and the PA-output tap (rfpa): a 300 fF coupling capacitor from rf and a
54 fF one from rfpa, a 300 fF MIM shunt and the detector's own gate
(about 0.44 pF). The gate resistors are 1 kohm, vgb carries 1 pF and
comes from eight detector units at 8 uA of PTAT current. Every resistor
is rhigh. The load ends in an NMOS temperature segment (2 um / 4.75 um)
that holds a quarter of it at 27 C. An averaging filter (an NMOS resistor
of about 270 kohm and 3 pF of MIM, switched by the avg pin) lies between
the load node and the buffer. Section 7 gives the reasons for the second
revision's sizes, sections 8 and 10 the temperature laws, section 9 the
averaging mode, and sections 3 to 6 keep the first revision's design
record.

The table below lists the numbers that differ from the plan.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Quantity
     - Plan
     - As built
     - Source
   * - Detector inversion level
     - 0.1 or less
     - gm/I_D = 29.4 /V at 10 uA, IC about 0.09
     - scratch DC run of one detector, tt, 27 C
   * - Detector to vgb diode current density
     - 1
     - 1.00 (10.54 uA on ten units against 8.44 uA on eight)
     - scratch transient, tt, 27 C, no RF
   * - Fold ratio N and detector current
     - 3, 4 uA
     - 1, 10 uA
     - section 3.3
   * - Divider k at the line tap
     - 0.23 or less
     - 0.27 at -8 dBm (gate over tap amplitude)
     - scratch RF run, extracted core, tt, z = s = 8
   * - Gate resistor R_b
     - 50 kohm
     - 1 kohm
     - sections 3.4 and 7.3
   * - R_L at s = 7.5, R_0, R_u, R_s
     - set from the first cut
     - 48 kohm, 30.1 kohm (17.4 kohm of rhigh and the 12.7 kohm
       temperature segment), 2.45 kohm, 37.6 kohm
     - sections 7.4 and 10.2
   * - Swing DAC span
     - 0.7 to 1.35 of mid code
     - 0.62 to 1.38 of mid code (R_L at s = 0 and 15)
     - section 3.15
   * - Zero DAC span
     - 0.6 to 1.5 of nominal
     - 0.3 to 1.7 of mid code (base of one 0.3 uA unit)
     - sections 3.15, 7.4 and 8.6
   * - Input at the line tap, 2.44 GHz
     - 5 kohm or more
     - about 10 kohm in parallel with 230 fF
     - ``input`` at tt
   * - Untrimmed zero level, 8 samples, z = s = 8
     - 10 mV sigma or less at the trimmed gain
     - 130.3 to 169.9 mV over the 24 samples of tt, slow and fast
     - ``signoff run signoff/kited.toml`` (section 10.3)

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
   * - Second revision, extracted core, 161 instances, trapezoidal,
       reltol 1e-4 (scratch deck, idle machine)
     - 300 ns
     - 68.0 s
   * - The same
     - 175 ns
     - 41.2 s

The trapezoidal method read -8 dBm within 0.4 mV of both methods at
reltol 1e-5, while gear at reltol 1e-4 read 2.3 to 2.8 mV low and took 1.6
times as long, so every command bench uses it and says so. The decks keep
gear from the configuration.

In the first revision the carrier ran 300 ns rather than the planned
150 ns. At the slow corner the fold and load nodes settled with about
30 ns, so a 150 ns reading at -8 dBm still moved 1.2% in its last 25 ns,
and the benches refuse a reading that moves more than 1% of its rise in
that time. At the fast corner a 200 ns reading at low power still carried
a slower tail (section 3.18). The second revision's core settles faster,
and the carrier now runs 160 ns (section 8.8).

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
keeping that area off the fold node (section 3.11). The untrimmed bench read
7.2 mV sigma at z = s = 8, whose swing was then within 4% of the trimmed
one. It reads 8.5 mV sigma since the swing DAC was recentred (section
3.15), where s = 8 gives 5% more R_L than the trimmed s = 7.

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
read -1.37 to -1.56 dB (``hold`` in the sign-off run), and -1.49 to
-1.70 dB once R_s had grown to 60 kohm (section 3.16), inside the 2 dB
row but above the plan's 1.0 dB line for the drift. A larger MIM shunt would lower the
divider's share further, at the cost of more input capacitance on the PA
line.

3.6 Output buffer offset and headroom
-------------------------------------

The first follower had one 40 um finger a side (40 um / 0.5 um) over a
20 um / 2 um mirror. At ss, 1.08 V and 0 C the pair needed V_SG of 0.65 to
0.72 V, so at a 0.42 V input the tail kept 35 mV and half its current, and
the unity-gain frequency fell to 9.1 MHz. The models give a single wide
PMOS finger a threshold up to 0.2 V above that of 4 um fingers (0.61 V
against 0.42 V at slow, l = 0.5 um), which was most of the loss. The pair
is now 40 fingers of 4 um / 0.3 um a side in weak inversion and the mirror
8 fingers of 4 um / 2 um. The input ceiling at slow rose from 0.496 to
0.542 V and the unity-gain frequency from 9.1 to 16.9 MHz, with a phase
margin of 61.7 deg or more (``stability`` at the three corners and the six
crossings).

The follower's output was 6.9 mV above its input at 0.12 V and 5.2 mV below
it at 0.42 V at tt, and up to 8 mV off at the corners (scratch DC runs of
``bench/buf_dc.sp``). The mirror diode sits at its V_GS while the output
follows the input, and the lv NMOS mirror loses about 0.5 of its current per
volt of drain voltage near 0.42 V (still 0.3 at l = 8 um, and 1 to 1.7 near
0.12 V), which holds the loop gain near 35. Four sizings were tried with
``bench/buf_dc.sp`` and ``stability`` at the three corners:

1. Longer pair and mirror (4 um / 1 um by 50, mirror 4 um / 8 um by 8):
   6.4 mV at 0.12 V and -0.5 mV at 0.42 V at slow, but a phase margin of 35
   to 44 deg, because the pair's 0.86 pF gate works against the 80 to
   100 kohm load resistance and the mirror added 3.4 pF.
2. A small fingered pair (4 um / 0.5 um by 10): 62 to 64 deg, but -2.1 mV
   at slow and -6.3 mV at fast at 0.42 V, with gm/I_D only 20.
3. A weak-inversion mirror (4 um / 4 um by 12) under the present pair:
   -2.05 mV at slow at 0.42 V and 54.6 deg at fast.
4. The present sizes: 7.0, 2.4 and -2.4 mV at 0.12, 0.25 and 0.42 V at
   slow.

Three extra fingers on the output side of the pair would put the zero of
the error at 0.42 V, but they move the whole curve without changing its
slope, so that was not kept. In the whole circuit the output at -5 dBm at
slow is 0.37 V, where it reads 0.93 mV below the load node (``law`` at
slow, the buffer_follow row). The error's mean is part of the zero level
that the trim sets, and its slope is a gain error of 3 to 4% that the
swing trim takes up.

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

3.15 Swing DAC short with slow transistors and bcs passives
-----------------------------------------------------------

At the ss, 0 C crossings with bcs passives the swing trim ended on s = 15
with 99.1 mV against the 100 mV target, so every trimmed bench stopped on
the rail, while the ff crossings with wcs passives trimmed at s = 5
(``wake`` in the crossing runs, R_0 38 kohm). The rhigh ratios cancel in
the swing, but the divider k follows the MIM against the detector's gate
capacitance, and the swing follows k squared. R_0 rose to 48.6 kohm and
R_u to 4.0 kohm, so the codes that the crossings need sit three codes from
either rail, and the zero DAC's base fell from 0.5 uA to one 0.2 uA unit,
so that the zero trim lands near z = 7.5 at tt. The trim reaches the same
R_L and zero current as before at other codes, so the trimmed figures move
only by the trim's own steps. doc/crossings.rst gives the codes
at each crossing.

3.16 Sink headroom at the lowest zero level
-------------------------------------------

With the zero code forced two steps below its trimmed value at fast, the
law error was 1.09 dB against the 1.0 dB row (``forced`` at fast, R_s
31 kohm). The lift across R_s was 53 mV and the output cascode kept
119 mV (3.9 U_T at 85 C), so its gain was about 11. The sink's output then
rose 0.11 uA for the first 6.6 mV of fold rise (scratch transient at
-17 dBm), which took back more than half of the signal current at the
bottom of the sweep and less at the top: -20 dBm read 0.67 dB low and
-5 dBm 1.09 dB high. R_s follows R_L in its material but not in its code,
and the fast corner trims to the highest R_L. Three values of R_s were run
(``forced`` at fast, ``rise`` at slow):

.. list-table::
   :header-rows: 1
   :widths: 16 22 22 20 20

   * - R_s
     - Forced-code law error
     - Output cascode V_DS
     - Lift at the zero level
     - Rise at slow
   * - 31 kohm
     - 1.09 dB
     - 119 mV
     - 53 mV
     - 49.3 ns
   * - 46 kohm
     - 0.92 dB
     - 128 mV
     - 72 mV
     - 51.0 ns
   * - 60 kohm
     - 0.67 dB
     - 139 mV
     - 87 mV
     - 53.2 ns

The 31 kohm run read 200 ns of carrier and the other two 300 ns (section
3.18). The sign-off run reads 0.66 dB, with 140 mV across the cascode and a
lift of 87 mV.

R_s is now 60 kohm (0.8 of R_L at mid code). It costs about 4 ns of rise at
slow (52.1 ns in the sign-off run), because it raises the fold node's
resistance, and lifts the fold node to about 0.69 V at -5 dBm at slow (from
the lift and the load level that ``law`` prints there), which leaves the
PMOS copy about 0.36 V. The trimmed law at fast follows the same cause. It
read 0.77 dB with R_s at 31 kohm and the first recentring of section 3.15,
whose zero trim landed 6 mV lower than before, 0.28 dB with R_s at
46 kohm, and reads 0.15 dB at 60 kohm in the sign-off run.

3.17 Start-up bench and a cell that never starts
------------------------------------------------

The planted circuit fault (the start-up device's stacked cut wired to en_n)
leaves the PTAT cell at 0.6 nA at slow, and the startup bench still read
0.65 us and passed, because it timed each run's approach to its own final
current. A run whose settled cell current is under 0.3 uA, or whose vgb
diode carries under 2.5 uA, now counts as the whole rest of that run. The
cell carries 0.6 to 1.9 uA and the diode 5 to 15 uA over the corners and
crossings. The faulted circuit reads 4.0 us at slow and 1.76 us at tt,
where it creeps up on leakage, and the clean one 0.55 us at slow.

3.18 Slow tail of the low-power readings
----------------------------------------

At the forced zero code at fast, the -17 dBm reading still moved 51.5 uV in
the last 25 ns of a 200 ns carrier, 1.01% of its 5.1 mV rise, and the bench
stopped. When the carrier starts, vgb dips by about 7 uV and recovers over
a few hundred nanoseconds (scratch transient). The detector sees this
through its own gate network and the PMOS mirror, and the replica through
the same network and the sink, whose gate node carries about 5 pF of
bottom-device gates. The two paths settle at different speeds, which
leaves a tail of about 4% of a small rise at fast. The carrier now runs
300 ns in every RF reading, and the same 1% check passes.

3.19 Gain hold at the fast, hot, low-supply crossing
---------------------------------------------------

With the core drawn, the hold bench at the ff, 85 C, 1.08 V crossings
(``signoff sim crossings/crossings.toml hold --corner ff_wcs_1v08,ff_bcs_1v08
--samples 0``, extracted core) read -2.17 dB (wcs) and -2.10 dB (bcs)
against 2 dB. A scratch transient at ff_wcs, 85 C, z = 7, s = 4 with no RF
split the supply part between 1.08 and 1.2 V: the detector current fell
8.1% (5.6% from drain-induced barrier lowering as its drain follows the
supply, and 3.1% from the PTAT cell, whose K = 8 side had its drain on the
PMOS diode), and the zero level fell 3.5 mV. A second scratch run at
1.2 V put the rest of the zero shift on temperature: from 27 to 85 C the
zero DAC current rose 11.2% while R_L fell 12.4%. Two changes were tried,
both in the bias cell, which is not drawn.

1. A cascode on the K = 8 side of the PTAT cell (16 um / 1 um, gate on the
   reference cascode bias ncas), with R_p shortened from 48 to 42.7 um to
   keep about 1 uA at 27 C. The cell current then moved 0.3% between 1.08
   and 1.2 V instead of 3.1%. The hold read -2.08 dB (wcs) and -1.94 dB
   (bcs), and the start-up bench 0.63 us at slow.
2. The same, with the zero DAC bias split evenly between reference and
   PTAT current (0.5 uA each instead of 0.6 and 0.4), so that the zero
   current rises with temperature as R_L falls. The hold read -1.90 dB
   (wcs) and -1.81 dB (bcs), and -0.05, +0.24 and -1.08 dB at tt, slow and
   fast, with zero levels of 143.7 to 163.9 mV.

The second change is built. The other benches were not run again at the
crossings after it; the sign-off corners hold every row (section 5.1 and
the README).

4 Sign-off runs
===============

The table below gives the time of whole sign-off runs on this 8-core
machine, the first three on the circuit before the changes of sections
3.15 to 3.18. Each ended SIGNOFF OPEN, with only the items of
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
   * - ``signoff run signoff/kited.toml``, all 8 cores, with 300 ns RF
       readings, the forced-code bench and the planted fault
     - 1079 s in its specification check, 8 s in its fault check
   * - ``bash .ci/run`` on a fresh clone of the same circuit, all 8 cores,
       with the mismatch runs
     - 1033 s wall time (tests and sign-off), 1018 s in the specification
       check
   * - ``signoff run signoff/kited.toml``, all 8 cores, extracted core with
       its fingers folded into m
     - 1062 s in its specification check, 1071 s wall time
   * - ``signoff run signoff/core.toml``, all 8 cores
     - 10 s wall time, with the planted layout fault
   * - ``bash .ci/run`` on a fresh clone with the drawn core, all 8 cores
     - 1139 s wall time (tests, layout, extraction and both sign-off
       configurations), 1114 s in the specification check
   * - ``bash .ci/run`` on a fresh clone with the model bench, the second
       planted circuit fault and the bias of section 3.19, all 8 cores
     - 1902 s wall time, 1447 s in the specification check (the model bench
       finished last) and 440 s in the fault check
   * - The same on a fresh clone with the model bench listed first
     - 1952 s wall time, 1492 s in the specification check and 437 s in
       the fault check, with the same figures. The mismatch runs still
       started before the model bench
   * - ``bash .ci/run`` on a fresh clone with the core revision (noise,
       droop and PA-output benches added), all 8 cores, nothing else
       running
     - 1669 s wall time and 9,020 s of CPU time (150 CPU minutes), 1270 s
       in the specification check and 384 s in the fault check

5 Drawn core, first revision
============================

The first revision's kited_core was drawn by layout/kited_core.tcl from the kit's Magic
generators, one subcell a device row, and wired by rectangles on fixed
tracks: metal3 across each row and metal4 columns to the right of the
devices. The detector and replica are four rows of ten two-finger units
that share their sources, alternating detector and replica along each row
and between rows, with a tied dummy finger at each row end. Each PMOS
mirror is one row of diode, copy, copy, diode around the copy's drain,
with shorted dummies at both ends, and the two mirrors sit mirrored about
the array's centre line. The sink is two rows of three fingers a side in
pairs around shared sources, the second row mirrored, and its cascodes
are placed diode side, output pair, diode side. The detector and replica
gate networks are the same drawing side by side, with C_sh below, C_c
above and R_b in the gap between them. The layout measures 139 um by
110 um (15,352 um2), of which the gate networks take about a third.

5.1 Extracted against schematic
-------------------------------

The table below compares the rows of the last schematic sign-off run with
the run on the extracted core (``signoff run signoff/kited.toml``). The
schematic carried estimated wire loads on eight core nodes, which the
layout replaces. The trim codes moved from s = 7, 4, 11 and z = 7, 8, 6 at
tt, slow and fast to s = 8, 5, 13 and z = 6, 7, 5, because the gate nodes
carry 168 fF (gd) and 170 fF (gr) of extracted capacitance against 5 fF
estimated, which by estimate lowers the divider k by about 5% and the
swing by about 10% before trim.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Row (tt / slow / fast)
     - Schematic
     - Extracted core
   * - Law error (dB)
     - 0.07 / 0.06 / 0.15
     - 0.08 / 0.05 / 0.23
   * - Output above zero at -5 dBm, tt (mV)
     - 205.9
     - 199.3
   * - Smallest step (mV)
     - 6.28 / 6.64 / 4.04
     - 6.07 / 6.56 / 3.89
   * - Gain hold (dB), mismatch worst
     - -0.02 / +0.20 / -1.11, -1.70
     - -0.05 / +0.16 / -1.10, -1.68
   * - Zero level after trim (mV), mismatch range
     - 151.3 / 151.9 / 160.6, 144.8 to 156.0
     - 145.3 / 147.1 / 158.1, 144.0 to 154.7
   * - Rise time (ns)
     - 47.7 / 52.1 / 39.8
     - 51.4 / 57.3 / 43.2
   * - Input shunt (kohm)
     - 26.5 / 30.9 / 22.2
     - 29.2 / 34.0 / 24.4
   * - Supply current, tt (uA)
     - 108.0
     - 107.7
   * - Wake (us)
     - 0.70 / 0.70 / 0.56
     - 0.75 / 0.76 / 0.58
   * - Law error at the forced zero code, fast (dB)
     - 0.66
     - 0.94
   * - Output less buffer input, slow (mV)
     - -0.93
     - -0.64

These figures are from the run before the bias change of section 3.19.
The README gives every row from the later CI run, which has it.

The forced-code row keeps 0.06 dB of margin at fast, because the lower
trimmed zero code (z = 5) puts the forced code at 3, where the sink's
output cascode has the least drain voltage. The rise time at slow keeps
2.7 ns.

5.2 Output node wiring
----------------------

The first drawing took fold out to a metal4 column in the shared channel,
on metal3 tracks across the whole mirror and cascode rows. It carried
24 fF of wiring against the 15 fF estimate, and the rise at tt read
55.3 ns in ``signoff sim signoff/kited.toml rise --corner tt`` (44.0 ns on
the schematic without wire loads in the same session). Scratch step runs
on that drawing's extracted netlist at fixed codes (s = 8, z = 6, tt) put the parts
apart by zeroing one group of extracted capacitors at a time: the fold
wiring was worth 5.6 ns, the dd and dr wiring 1.7 ns and the gate nodes
1.1 ns, with 7.7 ns for all of them. fold now rises on one metal4 wire
from the copy's drain through the output cascode to its pin, and the
cascode's drains were moved to the inner diffusions (7.6 um2 against
10.6 um2). fold carries 11.6 fF, and the bench reads 51.4 ns at tt.

5.3 Shorted dummies in Magic's netlist
--------------------------------------

Magic gives a dummy whose three terminals share one net the junction
area of the whole net. The PMOS dummies tied to dd and dr each carry
about 57 um2 and 410 um of perimeter, about the area of the detector
array's drains on that net, which are also counted on their own devices.
Zeroing these junctions in the scratch step run moved the rise by 0.6 ns,
so the dummies were kept as drawn and the count is left high.

5.4 Simulation of the extracted core
------------------------------------

Magic's netlist holds 130 finger instances for the core's 17 devices, and
the whole-circuit step run then took 113 s on one thread (scratch deck,
tt) against 66 s with layout/merge_parallel.py, which folds fingers of
the same nets, model and size into one instance with m = N and the mean
junctions per finger. Both read a 190.8 mV step and a 45.8 ns rise. The
folded netlist is the one the benches simulate (``extracted`` in
signoff/kited.toml). It keeps every extracted capacitor, and the kit
gives an m = N instance the mismatch of N units summed, as it gives the
schematic's own instances. tests/merge.test checks the fold on a small
netlist with a finger written drain for source, and on garbled input.

6 Model and trim command
========================

The real-number model (model/kited.sv) has a settled output
R_L(s) (I_Z0 + z I_Zu + K P) + V_os, a first-order envelope pole and a
wake delay. The command bench ``model`` trims the tt part on the
transistors and then fits the static parameters in one deck of separate
blocks at the trimmed codes. The core and the zero DAC drive a swing DAC
through their own ammeters, a second swing DAC fed by 2 uA gives R_L at
s = 0 and 15, and the buffer follows a held 0.25 V input. K is the
geometric mean of the core's current rise over the carrier power at the
six powers of the sweep, so that every power weighs alike in dB. The pole
is the 10 to 90% rise of a whole-circuit step over ln 9, and the wake
delay is the whole circuit's wake to 1% less ln 100 time constants. The
model then runs in Icarus at the same codes.

The table below gives the fit of the model bench in the CI run of the
bias of section 3.19 (``signoff run signoff/kited.toml``, extracted core).

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Parameter
     - Fitted
     - Model default
   * - R_LOAD_0, R_LOAD_STEP (kohm)
     - 52.96, 4.33
     - 48.6, 4.0
   * - I_ZERO_0, I_ZERO_STEP (uA)
     - 0.335, 0.220
     - 0.6, 0.2
   * - K_DETECT (uA/mW)
     - 7.31
     - 7.8
   * - V_OFFSET (mV)
     - +1.04
     - -0.6
   * - TAU (ns), T_WAKE (us)
     - 23.2, 0.577
     - 23, 0.64

The model's output above zero lies within 0.12 dB of the transistor
sweep from -20 to -5 dBm, against the 0.5 dB row. Its zero level reads
146.1 mV against 150.2 mV, because R_L is fitted as a straight line
through s = 0 and 15 and the buffer's offset is read at 0.25 V. Before
the bias change the same bench (``signoff sim signoff/kited.toml model
--corner tt``) read 0.135 dB. That run took 15.7 minutes on one thread
while two other runs shared the machine, most of it in the nine block
runs, and in CI the model bench is the last to finish, which puts a fresh-clone
CI run at about 32 minutes against the 30 that CI aims at. The model's own
defaults are round values near the fit, and its testbench (``make
model``) holds them as its expected values. With the planted buffer
fault of the next paragraph, on a patched copy before the bias change,
the fitted V_OFFSET moved from 1.04 to 6.02 mV while the agreement stayed
at 0.13 dB.

The trim command (trim/kited_trim.tcl, ``make trim``) runs the trim search
through a callback that returns one settled output: the transistor
circuit at tt, the model (``--model``) or a user file (``--callback``). On
the transistor circuit it reached s = 8 and z = 6 with V0 145.302 mV and
S8 99.160 mV in 11 readings, as the sign-off run's tt part did, and on
the model with its defaults s = 8 and z = 6 with V0 144.480 mV and S8
99.639 mV.

The second planted circuit fault (tests/faults/buffer_mirror_unit.patch)
takes one unit from the output side of the buffer's mirror. The follow
row then reads 3.82 mV at slow against 1 mV (``signoff sim
signoff/kited.toml law --corner slow`` on a patched copy, before the bias
change), and the faults check of the sign-off run catches it. The follow
row itself reads -0.97 mV at slow after the bias change, against -0.64 mV
before it, so its margin is thin.

7 Core revision
===============

The second revision changes the core once for everything that a transmit
loop sees of it as a power meter: the output noise, the response to a
supply droop, the load on the PA line and a second tap on the PA output
(design review, R24 to R36). Figures in this section come from
``signoff sim signoff/kited.toml BENCH`` on the extracted core unless a
paragraph names a scratch deck on the same cells and models.

7.1 Starting point
------------------

The new benches were run once on the first revision, extracted core and
trimmed or fixed codes as each bench states, before any circuit change.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure
     - tt
     - slow
     - fast
   * - 1 dB at -20 dBm over rms noise, 1 kHz to 10 MHz (``noise``)
     - 1.53
     - 1.91
     - 0.96
   * - rms output noise (uV)
     - 948
     - 971
     - 869
   * - Droop excursion, 80 mV in 20 ns under -8 dBm (mV, ``droop``)
     - 49.7
     - 55.9
     - 42.6
   * - Swing shift per 100 mV of supply (dB)
     - 0.23
     - 0.34
     - 0.15
   * - Input capacitance at rf (fF, ``input``)
     - 590
     - 635
     - 549
   * - Buffer compression (``law``)
     - 1.010
     - 1.008
     - 1.016
   * - Buffer phase margin (deg, ``stability``)
     - 66.1
     - 69.7
     - 61.9

Compression already held, because the buffer's mirror loses more current
per volt near 0.12 V than near 0.42 V, so the follower's incremental gain
rises with level. The other rows of the second revision failed at one
corner or more.

7.2 Cascoded detector and replica
---------------------------------

Each of the detector and replica drains now sits under an NMOS cascode
(4 um / 0.5 um, m = 4) whose gate vbc comes from a stack in the bias cell:
two detector units at the detector's current density under one cascode
unit at 2 uA. The detector's drain therefore sits within about 10 mV of
vgb at every corner, the vgb diode sees the detector's own V_DS, and its
unit count follows the detector's density directly (8 units for 8 uA
against 10 units at 10 uA). The mirror diodes lose the pair's drain
capacitance, and the first scratch droop run with the cascodes (tt, no
trim, z = s = 8) cut the output excursion from -50/+46 mV to -19/+16 mV.

The rest came from common-mode edges that the sink delays. Any current
step common to detector and replica reaches fold at once through the
detector's PMOS copy, but through the sink's gate node on the replica
side, about 30 ns later, so it leaves a transient of its own size at
fold. Scratch transients at tt with no RF, probing each device current,
found four such sources, and each was cut where it arose:

1. The cascodes' gate-drain overlap couples the mirror diodes' supply
   edge into vbc. With the vbc diode stacked on the vgb diode, that charge
   came out of vgb and moved both detector currents by 4%. The stack
   now has its own 2 uA branch and a 0.5 pF decoupling MIM.
2. The mirror diode must discharge its node's capacitance to ground
   through its own current. With 56 um of cascode drain on dd this cost
   280 nA during the edge. The cascodes are 16 um wide, and the drawn dd
   carries 11.5 fF in all.
3. The zero DAC's gate vbz lagged the supply by 3 mV because the bias
   cell's drains hold it to vss, which stepped every DAC unit into fold.
   A 0.49 pF MIM from vbz to vdd makes it follow.
4. The sink's gate node (about 5 pF at L = 6 um) sets the delay itself.
   At L = 3 um the sink has half the gate and about the same current
   offset, because its gm/I falls as its inversion level rises.

The PTAT cell's K = 8 cascode, added for the crossing gain hold
(section 3.19), took its gate from the reference's cascode bias ncas. At
the slow corner ncas sits at 0.68 V while the cell's PMOS gate sits at
0.51 V, so the cascode ran in triode at 1.08 V (49 mV across it) and
the cell current fell 2% for an 80 mV droop. Its gate now comes from a
stack of a K = 1 unit under a half-width cascode, which puts the K = 8
drain about 20 mV above ngate at every corner. The cell then moves 0.7%
at slow. The cell current fell about 4% at every corner, because the
K = 8 side now runs at a lower V_DS, and the trim takes that up.

With these changes the droop bench read 7.5, 9.6 and 6.5 mV of excursion
at tt, slow and fast, and a swing shift of 0.070, 0.107 and 0.062 dB per
100 mV. The slow corner's shift was over the row. A scratch run at slow
with the supply held at 1.08 V and 1.0 V split it: the detector current
fell 1.1%, and the detector's PMOS copy lost a further 0.6% against its
diode, because fold at -8 dBm sits at 0.55 V and leaves the copy 0.42 V.
Three changes were tried on the swing at -8 dBm (scratch RF runs at slow,
z = s = 8, 1.08 and 1.0 V):

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Change
     - Swing shift (dB per 100 mV)
   * - None
     - -0.116
   * - R_s from 0.8 to 0.65 of R_L at mid code
     - -0.106
   * - R_s at 0.65 and PMOS mirrors 16 um / 2.2 um instead of
       11 um / 1.5 um
     - -0.097

Both changes are built. The longer mirrors also lower the mirrors' flicker
noise and their offset. With them the droop bench reads 7.3, 9.3 and
6.3 mV of excursion and 0.059, 0.088 and 0.057 dB per 100 mV at tt, slow
and fast, and the zero level moves -1.8, -3.2 and -1.1 mV for the 80 mV
droop. The excursion at slow keeps 0.7 mV of margin. Most of what is left
there is the steady shift of the zero level and the swing together at
the end of the hold, not the edge.

7.3 One gate network for both taps
----------------------------------

The tap's input capacitance is C_c (1 - k), so 260 fF at k near 0.25 sets
C_c near 0.3 pF and the whole gate arm near 1.2 pF. The first revision's
detector alone (640 um2) had 1.6 pF of gate. The pair's offset at the
load, the divider's share of the swing's temperature loss and the law's
ceiling pull the same network different ways:

- The pair's offset is sigma(V_T) / (n U_T) of the detector current, and
  the detected current is x^2 / 4 of it, so the offset against the swing
  depends only on the pair's area and on k.
- The gate capacitance rises with temperature (8% from 27 to 85 C at the
  PTAT current, scratch AC runs on one detector), and the divider loses
  that rise times the gate's share of the arm.
- A MIM share of the arm also holds k against the MIM corners: with the
  gate at 70% of the arm k fell 10% from the slow to the fast corner.

A detector of 160 um2 (16 um / 1 um, m = 10, 0.44 pF of gate) keeps its
pair offset near 0.44 mV and lets MIM carry about 60% of the divider's
capacitance. Its
inversion level stays near 0.09 at 10 uA, and the cascode makes the
shorter channel harmless. The network is C_c 300 fF, C_pa 54 fF (15 dB
below C_c, so the PA-output tap reads 15 dB higher), C_sh 300 fF and R_b
1 kohm, with 1 pF on vgb. The extracted gate nodes carry 42 fF each.

R_b's thermal noise reaches the gate below the arm's corner, which now
lies far above the band, so it counts in full: per side it is
2 I_D R_b / (n^2 U_T) of the pair's shot noise, 0.5 at 1 kohm against 3 at
5 kohm. The carrier that R_b lets onto vgb is held by the 1 pF MIM
(65 ohm at 2.44 GHz) to about 2.6 mV at -5 dBm.

The shunt was first 0.40 pF, with k near 0.24. The noise bench's method
read the ratio at fast as 1.49 on the schematic (scratch noise run and RF
readings at -20.5 and -19.5 dBm, z = s = 8), where the fast corner's
swing is smallest. With the shunt at 0.30 pF, k near 0.26, the same runs
read 1.80, and the tap's capacitance fell with the arm. The law at slow
then reads x near 1.7 at -5 dBm, and the law error stays under 0.1 dB
there (``law`` at slow), well inside the plan's budget for the I0 excess.

7.4 Swing and zero DACs
-----------------------

The larger k and the drain cascodes raised the swing at s = 8 by about a
third, so R_L at mid code fell from 75 to 46 kohm and the zero DAC's unit
rose from 0.2 to 0.32 uA. R_s stays a fixed fraction of R_L at mid code
(0.65, section 7.2).

The DACs were first widened from a wrong spread. Scratch RF runs compared
the swing at s = 8 at the corners' own temperatures (0.57 of typical at
fast, 1.32 at slow), and the swing DAC was resized to span 0.52 to 1.97
of its typical trim, with R_s switched along with R_L so that fold could
not climb into the PMOS copy's drop at slow. The first law run then
trimmed at s = 3, 2 and 6 with the codes bunched at the low end, because
the trim runs at 27 C for every corner: the process spread at 27 C is
0.82 to 1.16 of typical, as in the first revision. The DAC was returned
to the first revision's structure and span, and the trim reaches s = 7, 4
and 11 at tt, slow and fast (``law`` on the extracted core).

7.5 Output buffer
-----------------

The swing DAC's load resistance drives the input pair's gate, and with
the pair's body on its source that gate charge couples onto the common
source, which put a pole near 13 MHz under the loop's 18 MHz crossover.
Scratch runs of ``stability`` with the load resistance shorted read 76 deg
at fast, against 61.9. Four sizings were tried at the three corners
(``stability``, worst of the three levels):

.. list-table::
   :header-rows: 1
   :widths: 52 24 24

   * - Change
     - Margin tt / slow / fast (deg)
     - Kept
   * - Pair length 0.2 um
     - 69.4 / 72.8 / 65.4
     - no, input ceiling 0.516 V at slow
   * - Pair length 0.13 um
     - 73.5 / 76.9 / 70.0
     - no, input ceiling 0.473 V
   * - Mirror length 1 um
     - 70.5 / 73.9 / 66.6
     - yes
   * - Pair 0.25 um and mirror 1.2 um, with 42 fingers on the output
       side against 40
     - 71.0 / 74.4 / 67.1
     - built

The pair's gate fell from 133 to 100 fF and the mirror's from 0.69 to
0.35 pF, which puts the mirror pole near seven times the unity-gain
frequency. The two extra output fingers place the follower error's zero
near 0.37 V at slow, where the -5 dBm level sits, so the follow row reads
-0.29 mV there (``law`` at slow). The tail and the power-down switches are
unchanged, and the buffer's current moved by a few nA.

7.6 Noise
---------

The noise bench reads the output noise at the quiescent point with
z = s = 8 and the 1 dB step from two RF readings at -20.5 and -19.5 dBm.
ngspice's integrated per-device totals read high for the PDK's OSDI
devices, so bench/noise_rank.tcl sums each device's own noise sources,
which add up to the total. At tt on the revised schematic the detector
pair gives 18% of the noise power, the four PMOS mirror devices 33%, the
vcas copy and diode 11% and the sink 9%, and R_b no longer appears among
the ten largest. The revised circuit reads 2.33, 2.83 and 1.61 at tt,
slow and fast (``noise`` before the longer mirrors), so the row holds and
the stretch target of 2.5 at tt is missed by about 7%. Reaching it would
need the mirrors' and the sink cascode bias's noise cut by half.

7.7 PA-output tap
-----------------

The PA-output tap is a second coupling capacitor, C_pa, from the rfpa pin
onto the detector gate, matched by a capacitor from the replica gate to
vss. The user wires rf or rfpa and ties the other pin to vss, where its
capacitor joins the shunt arm, so one drawing serves both taps and the
line tap's k includes C_pa. C_pa is 0.18 of C_c, and the PA-output tap
reads 15 dB higher in power for the same gate amplitude. The fixture
models the PA output stage as a 50 ohm source into a 50 ohm load, with
the power given as its available power, and ties the unused pin to vss
through a millohm resistor while the other tap's wire is left open. The
law bench with ``--tap pa`` trims the part in this mode at +7 dBm and
sweeps -5 to +10 dBm, and it prints the power read back at +7 dBm with the
stored trim, which is the mode's gain hold. The hold bench takes the same
option.

7.8 Drawn core
--------------

The core was redrawn once for the cascoded detector and both taps. The
gate networks lie side by side at the bottom, each the mirror image of
the other, with C_sh inside, C_c outside above it and C_pa under C_c.
The two-row detector and replica array sits above them, ten two-finger
units a side alternating along and between the rows with tied dummies at
the row ends, and each gate node reaches it on one metal4 column. The
cascodes are one row (detector, replica, replica, detector) between the
array and the PMOS mirrors, which are contacted from below, so dd and dr
are a few microns of wire. The sink and its cascodes sit above, centred
over the detector's copy, so fold rises straight to the output cascode
and leaves at the left edge. C_vgb sits over the column bundle on the
right. The core measures 74.0 um by 120.2 um (8,897 um2).

The first extraction (``signoff extract signoff/core.toml kited_core``)
gave 53.9 fF on gd, 8.6 fF of it to dn, because the generator's metal
along every diffusion adds its fringe to the gate beside it. With metal2
left off those rows and the array contacted over the middle quarter of
each finger, gd and gr read 41.6 and 41.7 fF (168 fF in the first
drawing). C_vgb first stood beside the array, where its plate edges added
about 0.7 fF to gr alone, and it was moved over the columns. The
extracted nets of the final drawing are listed below, from the merged
netlist that every bench simulates.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Net
     - Second revision (fF)
     - First revision (fF)
   * - fold
     - 4.4
     - 11.6
   * - dd / dr
     - 18.5 / 21.3, of which 2.3 / 2.7 to vss
     - 76.5 / 73.1
   * - gd / gr
     - 41.6 / 41.7
     - 168 / 170
   * - dn / rn
     - 19.6 / 19.2
     -
   * - vgb
     - 15.8
     - 12.7

The longer PMOS mirrors were drawn after the first redrawing, with the
rows moved apart by 2 um, and dd and dr gained about 7 fF, almost all of
it to the mirror well on vsw, which moves with the supply. The planted
layout fault now draws the replica units with the detector's top-pad
cell and contacts them under the detector's gate track, because the
replica units of this drawing have no top gate pads to move a via onto.

7.9 Sign-off of the core revision
---------------------------------

``bash .ci/run`` on a fresh clone ended SIGNOFF PASS for both
configurations, with every binding row and every row of the project's own
met (the README's results table). Two findings carry over to the
temperature revision. The gain hold at fast fell from -1.09 to -1.42 dB
(mismatch worst -1.45 dB at tt and 85 C). The gate holds about 40% of the
divider's capacitance against 43% before, so the divider's share did not
grow, and the cause (the cascoded detector's density, the PTAT cell's new
cascode bias or the zero level's drift) was not split in this revision. The model's
agreement fell from 0.12 to 0.27 dB, with the model reading high at the
bottom of the sweep, because its single K does not follow the slightly
steeper law of the larger k (model bench: R_LOAD_0 30.34 kohm,
R_LOAD_STEP 2.41 kohm, I_ZERO_0 0.480 uA, I_ZERO_STEP 0.329 uA,
K_DETECT 14.40 uA/mW, V_OFFSET +2.62 mV, TAU 10.9 ns, T_WAKE 0.823 us,
which are now the model's defaults). The 150 CPU minutes of the run put
a 2-core machine near 80 minutes of wall time by estimate; no 2-core run
was made.

8 Temperature, supply and run time
==================================

This revision gives the zero level and the swing each a temperature law
of its own, holds the supply current at every corner and cuts the run
time of the sign-off (design review, R24, R27, R30, R31, R33, R34). The
core is not redrawn: every change lies in the swing DAC, the bias cell,
the zero DAC and the buffer, which are not drawn yet. Figures come from
``signoff sim signoff/kited.toml BENCH`` on the extracted core unless a
paragraph names a scratch deck.

8.1 Read-back rows
------------------

The law bench now prints the power read back at each level as the loop
reads it, P = -8 dBm + 10 log10((vout - V0)/S8) with the stored V0 and
S8, less the true power (readback_m20_dbm_db to readback_m5_dbm_db), the
worst of -14 to -5 dBm (readback_db), the same with the zero read at the
corner (readback_zero_db, -20 to -5 dBm) and the zero drift. The fit
kited::fit::readback has tests on known signals (a 3.01 dB swing loss
reads -3.01 dB at every level, a +2 mV drift reads +1.196 dB at -20 dBm
and +0.043 dB at -5 dBm), on the worst pick in both orders and signs,
and on missing, garbled and below-zero input. The hold bench reads
-14 dBm as well (hold_14_db) and prints the swing loss with the zero read
at the corner (swing_loss_db) beside the zero drift (zero_drift_mv).

On the circuit of section 7 (``signoff sim signoff/kited.toml law`` and
``hold --samples 0``, tt/slow/fast) the swing with the zero read at the
corner moved 0/+0.57/-1.62 dB and the zero 0/-3.60/+3.28 mV. The stored
read-back from -14 to -5 dBm was worst +0.08/+0.59/-1.46 dB and with the
zero read at the corner +0.09/+0.65/-1.89 dB. At the fast corner with the
supply at 1.08 V the swing fell 1.81 dB and the zero 0.90 mV, so -8 dBm
read -1.86 dB and -14 dBm -2.24 dB.

8.2 Swing law
-------------

In weak inversion the detected current is I (v/(n U_T))^2 / 4 and the
PTAT current is I ~ U_T/R_p, so the swing goes as R_L/(R_p T): with R_L
and R_p both rhigh, 0.77 dB is lost from 27 to 85 C before the divider's
share. The lever of this revision was the resistor material, which
section 10 replaced because the specification allows rhigh alone. R_L
and R_s were p+ poly (rppd, +170 ppm/K) while R_p stayed rhigh
(-2300 ppm/K), so R_L/R_p
rises 15% from 27 to 85 C (0.63 dB) and falls 6.5% from 27 to 0 C. The
lengths keep the values at 27 C (R_s 31.3 kohm at 121.8 um, R_0 29.7 kohm
at 115.5 um, R_u 2.45 kohm at 9.27 um, all 1 um wide; scratch op runs of
both materials at 0, 27 and 85 C).

The process spread of R_L/R_p also narrows, because rppd spreads 10%
against rhigh's 25% in the same direction: the untrimmed swing at
-8 dBm and z = s = 8 was 108.5/126.2/89.5 mV at tt/slow/fast and is now
108.8/113.6/104.3 mV, and the swing codes moved from 6/4/11 to 6/6/7.

With the zero read at the corner the swing now moves +0.32 dB at slow
and -1.02 dB at fast (against +0.57 and -1.62 dB), and -0.87 dB at tt
and 85 C (mean of eight samples). What remains is published as a
temperature coefficient (section 8.4) and carried by the model.

8.3 Zero law
------------

With R_L on rppd the zero current's temperature law sets the zero's
drift nearly alone. Three splits of the zero DAC's bias between reference
and PTAT current were tried (hold bench, tt/slow/fast, and the fast
corner at 1.08 V):

1. All reference: drift -2.79 mV at fast and -4.07 mV at slow. At fast
   -14 dBm then read -1.95 dB, and at 1.08 V -3.85 dB, because the drift
   fell with the swing instead of offsetting it.
2. 25% PTAT: +9.55 mV at fast, -7.21 mV at slow, so each 10% of PTAT
   share moves the fast corner by about 4.9 mV.
3. 15% PTAT, first chosen: +4.76 mV at fast, -6.62 mV at slow, and +3.7
   to +6.1 mV at tt and 85 C in the mismatch run (-1.9 to -3.2 mV at
   0 C). Every row held, but at tt and 85 C -20 dBm read about +2 dB with
   the stored zero.

The built split is 8% PTAT (0.08 uA of 0.95 uA). It is right on its own
terms rather than for one power: the -20 dBm reading (6.31 mV above the
zero at 27 C) with the stored zero stays within 2 dB while the drift lies
between 6.31 (10^-0.2 - g) and 6.31 (10^0.2 - g) mV, g being the swing's
change. With g = 0.818 at 85 C (-0.87 dB) that window is -1.2 to +4.9 mV,
and with g = 1.104 at 0 C (+0.43 dB) it is -3.0 to +3.0 mV, so the aim is
about +1.9 mV at 85 C and 0 mV at 0 C, each with the mismatch spread of
about 2.5 mV inside. The split of design notes section 3.19 was chosen by
the -8 dBm figure, where a rising zero hid a falling swing.

The zero level also moves with the supply, by about 26 mV/V: in a scratch
transient at fast, z = 9, s = 7 and no RF, the zero DAC's current rose
4.4% from 1.08 to 1.32 V, and the current of the reference copy that
feeds its bias (XMR3) rose 2.5%. Doubling XMR3's length and the reference
diode's did not change it, and at the slow corner its drain leaves no
headroom for a cascode. This puts -3.1 mV of drift at 1.08 V and +3.1 mV
at 1.32 V into the slow and fast corners, which is why the stored zero
cannot read -20 dBm at the slow corner (section 8.5).

8.4 Temperature coefficients
----------------------------

From the mismatch run of ``signoff run signoff/kited.toml`` (tt, 1.2 V,
eight samples, each trimmed at 27 C), with the zero read at the corner:

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Figure
     - 0 C, mean (range)
     - 85 C, mean (range)
     - Coefficient, cold / hot
   * - Swing change (dB)
     - +0.428 (+0.414 to +0.452)
     - -0.883 (-0.914 to -0.854)
     - -0.0159 / -0.0152 dB/K
   * - Zero drift (mV)
     - -1.32 (-1.82 to -0.65)
     - +2.05 (+0.71 to +2.94)
     - +49 / +35 uV/K

At the corners the swing moved +0.32 dB (slow: ss, wcs, 1.08 V, 0 C) and
-1.04 dB (fast: ff, bcs, 1.32 V, 85 C), and the zero -5.54 and +1.53 mV,
the supply's share included (section 8.3). The model carries the four
coefficients as SWING_TC_COLD, SWING_TC_HOT, ZERO_TC_COLD and ZERO_TC_HOT
with a TEMP_C parameter, and its testbench checks them at 0 and 85 C.

8.5 Read-back at the corners
----------------------------

``signoff run signoff/kited.toml`` on the extracted core reads, at
tt/slow/fast:

- stored V0 and S8, worst of -14 to -5 dBm: +0.09/-0.78/-0.96 dB
  (row readback_stored, 2 dB);
- zero read at the corner, worst of -20 to -5 dBm: +0.09/+0.42/-1.24 dB
  (row readback_corner_zero, 2 dB);
- stored V0 and S8 at -20 dBm: -0.07/-7.23/-0.01 dB, printed only. At the
  slow corner the stored zero stands 5.5 mV above the true one, against
  7.2 mV of signal, so below -14 dBm a loop must read the zero before the
  burst;
- gain hold at -8 dBm: +0.01/+0.10/-0.96 dB, and -0.85 to +0.43 dB in the
  mismatch run; at -14 dBm -0.82 to +0.26 dB in the mismatch run;
- fast corner at 1.08 V: -1.42 dB at -8 dBm (row gain_hold_low_supply,
  2 dB) and -2.21 dB at -14 dBm (printed only).

8.6 Supply current at every corner
----------------------------------

The supply bench read 114.2/174.7 uA at tt/fast (codes 15, -5 dBm). A
scratch transient with an ammeter on each block's supply split it as
bias 19.5/33.4 uA, core 52.6/93.4 uA, zero DAC 5.2/8.0 uA and buffer
36.9/39.8 uA. Every PTAT copy is about 1.96 times its typical value at
fast: R_p at its bcs value (0.75 of nominal) gives 1.33, U_T 1.19 and
R_p's fall from 27 to 85 C 1.14, 1.82 together; the rest was not split.

The copies that scale with the PTAT current, and why each must:

- detector and replica (10 uA a side, 40 uA with their PMOS mirrors):
  their current sets the detection law's temperature coefficient;
- vgb diode (8 uA): the detector is its copy at the same density;
- detector cascode stack (now 1 uA): its density must follow the
  detector's so the drains stay near vgb;
- PTAT cell, its cascode stack and the start-up comparators: they define
  the current or compare against it;
- 8% of the zero DAC's bias: the zero's temperature law (section 8.3).

The buffer's tail (from the reference), the zero DAC's other 92% and the
reference mirrors need no law. Two changes took the fast corner under
160 uA: the buffer's tail fell from 14 to 9 bias units (38 to 22.5 uA at
tt, with the pair at 43:40 fingers so the error at 0.37 V stays centred at
slow; phase margin 68.4/71.0/66.9 deg alone), and the cascode stack from
2 to 1 uA at the same density. A design run read 157.9 uA at fast after
both (``signoff sim signoff/kited.toml supply --corner fast``).
The sign-off run reads 100.2/75.2/156.8 uA at tt/slow/fast (row
supply_current_corners, 160 uA).

8.7 Margins and stretch rows
----------------------------

- Rise time 27.9/29.5/27.6 ns against the 42 ns margin row and the 35 ns
  stretch row, both met. It rose from 23.9/26.1/22.1 ns with the smaller
  buffer tail and the rppd load; the two shares were not split.
- Gain hold in the mismatch run: -0.85 to +0.43 dB against the 1.4 dB
  margin row, met.
- Gain hold at fast and 1.08 V: -1.42 dB against 1.4 dB, missed (stretch).
  The 15% split of section 8.3 read -1.27 dB there, and the 8% split
  trades those 0.15 dB for the -20 dBm window at tt, 0 and 85 C. The rest
  is the swing's 1.23 dB loss and the zero's supply sensitivity.
- Untrimmed zero at z = s = 8: 131.4 to 165.2 mV over 24 samples, within
  130 to 170 mV, met. The range was 144 to 187 mV with R_L on rhigh; with
  rppd it narrowed to 41 mV wide and was centred by the zero DAC bias
  (1.11 to 0.95 uA), and the smaller PTAT share of section 8.3 narrowed
  it to 34 mV.
- Noise ratio at tt: 2.46 against the 2.5 stretch, missed, as in
  section 7.9.

8.8 Run time
------------

Each trimmed bench trims at every corner and sample, so the RF readings
dominate. Four changes cut their number or their length, with no row,
corner or sample dropped:

1. The carrier runs 160 ns instead of 300 ns. Scratch transients of the
   final circuit at -20 dBm (tt, slow, fast), -11 dBm (slow) and -5 dBm
   (slow, fast) put the one-period mean at 160 ns within 0.2% of the rise
   from its value at 300 ns, after a 4% overshoot near 75 ns; the bench's
   own check (1% over the last 25 ns) sees at most 0.24%. The noise and
   droop decks use the same length, and the rise bench records 250 ns
   after the step instead of 400 ns.
2. Both trims follow a line: the swing DAC's load is R_0 + s R_u, so
   kited::trim::linear reads s = 8, estimates the code from R_0/R_u = 12.1
   codes, and reads codes until the line's pick has been read, keeping the
   nearest reading; the zero code is found the same way on the no-RF
   output, whose line lies about 1.6 codes below z = 0. Every swing trim
   of the sign-off run took two RF readings where approximation took four.
   The tests check the exhaustive answer over a process spread, a wrong
   offset hint in both directions, ties, rails, a reversed DAC, noise and
   garbled options. The trim command keeps successive approximation.
3. The buffer fault is aimed at a buffer-alone deck with a row of its own
   (buffer_alone_follow, -1 to +1 mV at 0.37 V, slow), which reads +4.3 mV
   under the fault and -0.08 mV without it, instead of the law bench at
   slow. The zero DAC's binary units are one instance a bit with m, and the
   model bench fits its gain from three block runs instead of six.
4. The RF readings allow a 10 ns step, which only the settled no-RF part
   of the run reaches (the carrier holds the step near 20 ps). At
   -20 dBm and tt the reading moved by 0.15% of its rise and the run took
   11% less time (scratch deck, 1 ns against 10 ns).

.. list-table::
   :header-rows: 1
   :widths: 55 45

   * - Run
     - Time
   * - ``bash .ci/run`` on a fresh clone of the core revision, 8 cores
     - 31 min 14 s wall, 10,088 s CPU (user and system)
   * - ``signoff run signoff/kited.toml`` after changes 1 (at 175 ns) and
       2 (swing only), 8 cores, nothing else running
     - 1286 s wall, 8,738 s CPU, 1264 s in the specification check
   * - ``bash .ci/run`` on a fresh clone after changes 1 to 3 (swing trim
       only), 8 cores
     - 24 min 55 s wall, 9,785 s CPU (163 min), 1437 s in the
       specification check: over the 150 CPU minutes
   * - ``bash .ci/run`` on a fresh clone after all four changes, 8 cores,
       nothing else running
     - 18 min 49 s wall, 7,598 s CPU (127 min: 126 min 9 s user, 28 s
       system), 1090 s in the specification check; every figure as in the
       run the documents quote, to their printed digits

8.9 Crossings
-------------

``make crossings`` was run in full on the extracted core after these
changes (crossings record). Every binding row holds at the seven
crossings. The stored-trim read-back row misses at fast transistors,
85 C and 1.08 V: -3.35 dB at -14 dBm with wcs passives and -2.21 dB with
bcs passives, where the zero falls 8.3 and 3.2 mV from its stored value
while the swing falls 0.92 and 1.23 dB. About 3.1 mV of each fall is the
zero's supply sensitivity (section 8.3); with wcs passives the zero falls
a further 5 mV from 27 to 85 C that the bcs passives do not show, whose
cause was not split. The three zero-law attempts of section 8.3 read
-3.85 dB (all reference), -1.39 dB (15% PTAT) and -2.21 dB (8% PTAT) at
-14 dBm on the bcs crossing; the wcs crossing was run only with the 8%
split. The mend is a zero DAC reference that does not follow the supply,
which the bias cell's headroom at the slow corner does not allow as a
plain cascode. The row stayed open in signoff/pending until the rhigh
revision, whose crossings read 1.68 and 1.89 dB (section 10.6).

9 Averaging mode
================

A reading at -20 dBm carries noise worth about 1 dB of power in the fast
envelope band (section 8.7), so the averaging mode narrows the band ahead
of the buffer when the avg pin is high (design review, R35 and R36). No
core change belongs to it. Figures come from ``signoff sim
signoff/kited.toml BENCH`` on the extracted core and the other cells'
schematics.

9.1 Filter
----------

Three arrangements were weighed by area, noise and what they cost the
fast mode:

- A switched MIM on the load node needs tau/R_L, about 22 pF (15,000 um2)
  at the trimmed code, more than the drawn core.
- A switched rhigh and MIM needs 3 pF, but rhigh spreads from 1020 to
  1700 ohm/sq and falls 13% at 85 C. By the kit's corner values the time
  constant would then fall 41% below typical at the fast corner, outside
  the 30% that the row allows.
- A switched rppd and MIM (the one built in this revision, and replaced
  in section 10 by an NMOS resistor) spreads with rppd (234 to
  286 ohm/sq, +170 ppm/K) and the MIM (+-10%), about 20% either way.

kited_avg held R_f (rppd, 0.5 um by 520 um, about 270 kohm) and C_f
(3 pF MIM, 2000 um2). Its kT/C noise of 37 uV rms is a tenth of the
noise that a ratio of 4.5 allows. The filter is cut from the load node at
both ends in the fast mode, where one 2 um NMOS switch joins the load node
to the buffer input, so the load node gains only two switch drains. All
three switches are NMOS, because the load node lies between 0.1 and
0.45 V, and each off switch holds its gate at least 0.1 V below its
source, so its leakage never bypasses R_f. The mode pin drives one small
inverter and a second stage, as the DAC code pins do.

9.2 Floating filter in the fast mode
------------------------------------

The first cut left R_f and C_f floating in the fast mode, joined to the
rest of the circuit only by off switches. The noise deck's operating
point then failed at the slow corner (gmin and source stepping, then
'timestep too small'), where the off switches leak least, and a switch
to averaging would have started from whatever C_f held. Fix: a third
switch joins R_f to the buffer output in the fast mode, so C_f follows the
reading through R_f (about 0.8 us) and every node has a DC path in both
modes.

9.3 Precharge tail
------------------

With the precharge taken straight through R_f, C_f's charging current
flowed out of the buffer, whose closed-loop output resistance is about
3.5 kohm (1/g_m of its input pair). After a step the fast-mode output
therefore sat about 1.1% of the step below the load node and crept up
with R_f C_f (0.8 us). The sign-off run caught it in the follow row at
slow (-1.68 mV at -5 dBm against +0.09 mV before the filter), the PA-tap
overload record saw the same creep, and the trim command's averaging
sweep read 1.0% above the fast sweep at every power. Fix: R_pre, 1.35 Mohm
of rhigh in the precharge path, cuts the tail to about 0.2% and stretches
the precharge to several microseconds. The follow row then read -0.16 mV
at slow, and the overload record at the PA-output tap read +0.015 dB 1 us
after the step instead of +0.088 dB. The cost is in the switching record
(``make records``, run again after the change): 5 us after the carrier
starts, C_f still lies 2.4 dB below the output, which misses that
record's own precondition of 0.01 dB, so the switch to averaging dips
35.6 mV and settles into 0.1 dB of power after 2.69 us, within the 5 us
that the mode allows. A loop that switches to averaging within a few
microseconds of a power change should therefore wait about 3 us before
it reads.
The averaging mode still starts one buffer offset high (2 to 9 mV, since
C_f follows the output and not the load node) and relaxes with its own
time constant.

9.4 Figures
-----------

The table below gives the averaging mode's rows at the three corners
from ``signoff run signoff/kited.toml`` on the commit of the averaging
mode (avg and noise benches, extracted core).

.. list-table::
   :header-rows: 1
   :widths: 52 16 16 16

   * - Figure
     - tt
     - slow
     - fast
   * - Time constant, 10 to 90% of a zero-code step (us), 1.54 to 2.86
     - 2.14
     - 2.58
     - 1.74
   * - No-RF output, averaging less fast (mV), within 0.5
     - +0.010
     - +0.004
     - +0.033
   * - rms output noise, 1 kHz to 10 MHz, fast / averaging (uV)
     - 622 / 165
     - 581 / 148
     - 620 / 182
   * - 1 dB at -20 dBm over the noise, fast / averaging (4.5 or more)
     - 2.47 / 9.35
     - 2.96 / 11.65
     - 1.79 / 6.10

In the averaging mode the density at 1 MHz falls from 223 to 39 nV/rtHz
at tt, while at 10 kHz it stays at 524 nV/rtHz: below 100 kHz the
mirrors' and the detector pair's flicker noise sets the floor, as the
noise ranking of the averaging run shows (the four PMOS mirror halves
first, then the detector and replica). The step for 1 dB is read in the
fast mode, because the filter carries no DC current and its settled
output equals the fast mode's. The rise time at slow moved from 29.5 to
30.3 ns with the fast-path switch on the load node.

The planted fault drives the fast-path switch from the in-phase side of
the mode inverters, so it closes in the averaging mode and shorts R_f.
The time constant then reads 0.28, 0.37 and 0.20 us at tt, slow and fast,
and the zero agreement -540 to -110 mV, since the buffer input floats in
the fast mode.

10 The specification's devices
==============================

The specification allows sg13_lv MOS, rhigh and cap_cmim only, and the
temperature revision had put the swing DAC's resistors and the averaging
filter's R_f on rppd (design review, R37). This revision returns every
resistor to rhigh and rebuilds the two temperature laws that rppd
carried with the permitted devices. The core is not redrawn: every change
lies in the swing DAC, the bias cell and the averaging filter. Figures
come from ``signoff sim signoff/kited.toml BENCH`` on the extracted core
unless a paragraph names a scratch run, which here means the bench
session of bench/session.tcl at fixed codes (z = 9, s = 7 or 8), no-RF
and -8 dBm readings at 1.2 V and 27 C and at the corner named.

10.1 Device test
----------------

tests/devices.test reads every cell under spice/ and the extracted core's
netlist and fails on any device other than sg13_lv_nmos, sg13_lv_pmos,
rhigh and cap_cmim. Plain capacitors pass as estimated wire loads, and so
does a resistor of 1e12 ohm or more from a net that no device touches to
ground, which is how the extraction ties its two floating metal pieces
near the gate resistors. Its cases in tests/cases hold an rppd instance,
a model on a continuation line, ideal sources and a bipolar, a tie on a
device net, a missing file, a wire load with no value, a permitted model
with three terminals, a cell with no end and a model card. On the circuit
before this revision it named the 18 rppd instances (R_s, R_0 and the 15
segment units of kited_sdac, and R_f of kited_avg); it now names none.

10.2 Swing law
--------------

With R_L and R_p both rhigh the swing follows the detector's
weak-inversion law alone. A plain swap (every rppd resistor replaced by
rhigh of the same value at 27 C) moved the swing with the zero read at
the corner by -1.44 dB at tt and 85 C, -1.58 dB at the fast corner and
+0.56 dB at the slow corner (scratch runs), against -0.88, -1.04 and
+0.32 dB on rppd. Two levers were tried.

1. A share of the detector's bias rising faster than PTAT. A 57 kohm
   rhigh from vgb to vss draws a current V(vgb)/R, which falls with
   temperature, out of a PTAT feed of seven units into a four-unit vgb
   diode, so the diode's current is PTAT less CTAT (43% of the feed at
   tt). With the detector's cascode stack fed the same way, the swing
   moved -1.08 dB at tt and 85 C and -1.47 dB at the fast corner. Scratch
   runs with the vgb feed and the stack raised 25% found why: the swing
   grows only as the 0.49th power of the bias current at tt and 27 C and
   as the 0.27th power at the fast corner and 85 C, where the detector's
   gate capacitance and inversion level rise with the current, so a
   lever on the current is worth 0.11 dB there for about 20% more
   detector current at the corner that sets the supply row.
2. The load's own temperature law (built). An NMOS in triode (XMT,
   2 um / 4.75 um) sits at the grounded end of the load, under the bit-0
   segment, with its gate at vbt, two diodes at 0.5 uA of PTAT current in
   the bias cell, so it does not follow the supply. It holds 25.6% of R_L
   at 27 C, 12.7 kohm at s = 8, and rises to 16.5 kohm at 85 C as the
   mobility falls, while the rhigh part falls 13%. R_L then moves -2.2%
   at 85 C and +1.2% at 0 C (node voltages of a scratch no-RF run at tt,
   z = 9, s = 8). R_0 is shortened to 17.4 kohm, so R_L at each code is
   what it was.

The built lever moves the swing by -0.91 dB at 85 C and +0.42 dB at 0 C
in the model bench's block runs at tt (-0.81 and +0.46 dB on the means of
the mismatch run), and by -1.01 dB at the fast corner (``hold``), about
as rppd did. At most 0.12 V lies across the segment,
against about 0.45 V of overdrive.

10.3 Zero law
-------------

The zero level is R_L I_z plus the buffer's offset. With the first rhigh
load the zero DAC's bias went to 41% PTAT, the null of a PTAT current
against an rhigh R_L, but once the segment held R_L flat that split put
the zero 17.6 mV up at tt and 85 C (scratch run). With 12% PTAT it drifted
+4.6 mV at 85 C, near the top of the -20 dBm window that section 8.3
defines, and 9% gave +1.6 mV in the model bench's block runs, but the
untrimmed zero then spread over 40.7 mV across the 24 samples, against
the 40 mV of its stretch row, because rhigh's sheet spread reaches R_L
and the reference share of the current does not follow it. The built
split is 10% (0.10 of 0.96 uA): the untrimmed zero spans 130.3 to
169.9 mV, and the zero drifts +1.95 mV at 85 C and -0.53 mV at 0 C in the
block runs, +2.85 and -0.87 mV on the mismatch means, and +3.1 mV at the
fast corner and -4.7 mV at the slow corner with the supply's share
(``hold``).

10.4 Averaging filter
---------------------

R_f is an NMOS in triode (XMf, 0.2 um / 5.3 um) whose gate sits one diode
drop above the buffer output. The diode (0.2 um / 12.2 um) carries
0.2 uA copied from the reference, so the overdrive stays near 0.25 V at
any level and R_f near 270 kohm. In strong inversion the resistor's
conductance follows sqrt(mu I_ref), which moves about 7% from 27 to
85 C against rhigh's 15%, and has no sheet-resistance corner. The time
constant's spread is then mostly the MIM's 10%, which runs against U_T
and mobility at both corners. No DC current flows in R_f, so the
settled output is the same in both modes. A weak-inversion
transconductor from the reference was weighed and not built: the row's
zero-code step is about 90 mV, which drives a single pair past its
linear range, and its offset would add to the averaging mode's zero.

10.5 Design failures
--------------------

Rise time of the first cut
^^^^^^^^^^^^^^^^^^^^^^^^^^

The first cut had a 4 um / 11.2 um segment and took the filter diode's
source from the load node. The sign-off run read the rise as 34.1, 34.0
and 36.1 ns at tt, slow and fast, against 28.6, 30.3 and 28.3 ns on rppd,
so the 35 ns stretch row missed at fast. Scratch step runs at tt
(z = 9, s = 5) split it: the diode's gate charge on the load node cost
3.5 ns, and the segment 3.6 ns, most of it because the segment stood 18%
above its target at 27 C and raised R_L and the step with it; a 1 pF MIM
on vbt took 0.7 ns of the rest, and was not kept because the stack's
0.5 uA would need about 1.5 us to charge it at enable. Fix: the diode's
source moved to the buffer output (pre), the diode and R_f were made
narrow, and the segment was resized to its target. The rise reads
29.5 to 30.0 ns.

Bottom of the law at the fast corner
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

On rhigh, R_s falls to 0.65 of its value at the fast corner (bcs and
85 C), where rppd stayed near 0.9, while R_L with its segment does not
fall. The sink's output cascode then kept 119 mV at the forced zero code,
and the first cut read 0.38 dB on the law at fast and 0.81 dB on the
forced-code row, against 0.14 and 0.46 dB on rppd. Scratch sweeps at fast
(z = 7 and 9) showed the tilt to be the sink's, not the segment's: a
segment of half the share raised it, and R_s 1.5 times longer cut it from
1.44 to 1.01 dB at z = 7. Fix: R_s grows from 31.3 to 37.6 kohm, which
reads 0.30 and 0.70 dB (``law`` and ``forced``). A longer R_s lifts fold
at the slow corner, where the swing's supply shift rose from 0.080 to
0.086 dB per 100 mV, so it was not grown further.

Zero code centring with the filter diode on the load node
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

While the filter diode fed the load node its 0.2 uA added about 10 mV to
the zero, and the zero DAC's bias had been cut to 0.88 uA to centre z.
With the diode moved to the buffer output the trim landed on z = 11 at
slow, and the bias went back to 0.96 uA.

10.6 Figures
------------

The table below compares the rows that this revision moved, from
``signoff run signoff/kited.toml`` on the averaging revision (rppd) and on
this one (rhigh), extracted core, tt / slow / fast. Every other row moved
by less than its printed digits or as the README gives it.

.. list-table::
   :header-rows: 1
   :widths: 46 27 27

   * - Row
     - rppd
     - rhigh
   * - Law error (dB)
     - 0.11 / 0.16 / 0.14
     - 0.19 / 0.17 / 0.29
   * - Law error at the forced zero code, fast (dB)
     - 0.46
     - 0.68
   * - Gain hold (dB), mismatch worst
     - +0.01 / +0.10 / -0.96, -0.85
     - +0.03 / +0.17 / -0.84, -0.75
   * - Gain hold at fast and 1.08 V (dB)
     - -1.42
     - -1.25
   * - Read-back with the zero read at the corner, worst (dB)
     - +0.09 / +0.42 / -1.24
     - +0.16 / +0.46 / -1.34
   * - Stored read-back at -20 dBm, slow (dB), printed only
     - -7.23
     - -5.54
   * - Rise time (ns)
     - 28.6 / 30.3 / 28.3
     - 29.9 / 29.8 / 29.9
   * - Untrimmed zero, 24 samples (mV)
     - 131.9 to 165.8
     - 130.3 to 169.9
   * - Droop excursion (mV)
     - 6.6 / 7.5 / 6.6
     - 7.3 / 8.5 / 7.4
   * - Swing shift per 100 mV (dB)
     - 0.058 / 0.075 / 0.062
     - 0.059 / 0.085 / 0.062
   * - Supply current (uA)
     - 100.2 / 73.3 / 156.8
     - 100.7 / 74.1 / 158.4
   * - Averaging time constant (us)
     - 2.14 / 2.58 / 1.74
     - 2.17 / 2.46 / 2.05
   * - Model against transistors, line / PA tap (dB)
     - 0.28 / 0.28
     - 0.19 / 0.19

The droop excursion grew with the zero DAC's bias (0.96 uA against
0.95 uA and a larger share of reference current), whose supply
sensitivity section 8.3 gives, and the supply current at fast with the
segment's 0.5 uA gate bias and the filter diode's 0.2 uA. The gain hold
at fast and 1.08 V now meets its 1.4 dB stretch margin. The sign-off run
took 26 min 54 s of wall time and 170 CPU minutes on this 8-core machine
with nothing else running, against 1176 s of specification check on the
machine of the averaging revision. Single hold runs of the old and new
circuits took the same 170 to 200 s here, so most of the difference is
the machine's.

``make crossings`` was run in full on the extracted core after these
changes (crossings record) and ended CROSSINGS PASSED. The stored-trim
read-back at -14 dBm, which signoff/pending had held open since the
temperature revision, reads -1.68 dB (bcs) and -1.89 dB (wcs) at fast
transistors, 85 C and 1.08 V, where the zero now falls 1.1 and 4.0 mV,
so the row left the list. Its margin at the wcs crossing is 0.11 dB.

``make records`` was run again on this circuit (records record). The
agreement at -5 dBm reads -0.032 mV and the overload record +0.020 dB,
and the switch to averaging under -8 dBm dips 34.7 mV and settles in
2.63 us, against 35.6 mV and 2.69 us with the rppd filter. The switching
record's own precondition still misses at 2.27 dB (section 9.3), because
the precharge path is unchanged, and it now stands in signoff/pending.
