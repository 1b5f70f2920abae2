===========
 Crossings
===========

The sign-off corners put slow transistors with wcs passives at 1.08 V and
0 C, and fast transistors with bcs passives at 1.32 V and 85 C. The ranges
of the specification also allow the crossings below, which are run
outside CI with nominal devices (no mismatch): last on the revision that
put every resistor on rhigh, with the extracted core, and before that on
the first revision's schematic (section 5). Each block's shortest bench
was run at each crossing, together with the trimmed benches of the whole
circuit.

1 Conditions
============

The crossings are defined as corners in crossings/crossings.toml, which
includes the sign-off configuration. The slow corner is the ss, 0 C, 1.08 V
crossing itself and is run again here beside its other supply end.

.. list-table::
   :header-rows: 1
   :widths: 22 14 14 14 36

   * - Name
     - Transistors
     - Passives
     - Supply, temperature
     - Crossing
   * - slow
     - ss
     - wcs
     - 1.08 V, 0 C
     - slow and cold
   * - ss_wcs_1v32
     - ss
     - wcs
     - 1.32 V, 0 C
     - slow and cold, high supply
   * - ss_bcs_1v08
     - ss
     - bcs
     - 1.08 V, 0 C
     - slow transistors, low rhigh and MIM
   * - ss_bcs_1v32
     - ss
     - bcs
     - 1.32 V, 0 C
     - the same, high supply
   * - ff_bcs_1v08
     - ff
     - bcs
     - 1.08 V, 85 C
     - fast and hot at low supply
   * - ff_wcs_1v08
     - ff
     - wcs
     - 1.08 V, 85 C
     - fast transistors, high rhigh and MIM
   * - ff_wcs_1v32
     - ff
     - wcs
     - 1.32 V, 85 C
     - the same, high supply

2 Command
=========

``make crossings`` runs ``tclsh crossings/run.tcl``, which calls
``signoff sim crossings/crossings.toml BENCH --corner ... --samples 0`` for
the benches input (kited_core), stability (kited_buf with kited_bias),
startup (kited_bias in the whole circuit), untrimmed (both DACs at mid
code), wake, hold and law. The logs and a summary go to build/crossings.
The command exits non-zero when a run fails or a row is missed, and
``tclsh crossings/run.tcl --logs`` reads the summary again from the last
logs. Rows that the configuration holds to named corners (the typical
swing, the follow check at slow, the forced zero code at fast) are printed
there but not judged. The figures below come from that run on the rhigh
revision (design notes section 10) with the extracted core, run once on
the commit that set the model's defaults from its fit. It ended
CROSSINGS PASSED.

3 Results
=========

The table below gives the figure of each row at each crossing, and the
trim codes, on the extracted core with the other cells' schematics.

.. list-table::
   :header-rows: 1
   :widths: 30 10 10 10 10 10 10 10

   * - Figure
     - slow
     - ss_wcs 1.32
     - ss_bcs 1.08
     - ss_bcs 1.32
     - ff_bcs 1.08
     - ff_wcs 1.08
     - ff_wcs 1.32
   * - Input shunt (kohm), 1.5 min
     - 11.9
     - 11.8
     - 9.5
     - 9.4
     - 8.7
     - 10.5
     - 10.5
   * - Input capacitance (fF), 260 max
     - 236
     - 236
     - 203
     - 203
     - 208
     - 241
     - 242
   * - Phase margin (deg), 60 and 63 min
     - 70.9
     - 70.9
     - 67.8
     - 67.6
     - 67.2
     - 68.4
     - 68.3
   * - Start-up (us), 1.0 max
     - 0.49
     - 0.26
     - 0.53
     - 0.36
     - 0.29
     - 0.29
     - 0.13
   * - Untrimmed zero (mV), stretch 130 to 170
     - 153.2
     - 159.8
     - 119.7
     - 123.8
     - 141.4
     - 171.4
     - 177.4
   * - Trim codes s, z
     - 4, 10
     - 4, 10
     - 10, 10
     - 10, 10
     - 8, 9
     - 3, 8
     - 3, 8
   * - Wake (us), 2.0 max
     - 1.13
     - 1.10
     - 0.98
     - 0.95
     - 0.86
     - 1.04
     - 1.04
   * - Gain hold at -8 dBm (dB), within 2
     - +0.17
     - +0.59
     - +0.27
     - +0.66
     - -1.25
     - -0.93
     - -0.51
   * - Read at -14 dBm, stored zero (dB)
     - -0.64
     - +0.67
     - -0.48
     - +0.67
     - -1.68
     - -1.89
     - -0.64
   * - Swing, zero read (dB)
     - +0.37
     - +0.52
     - +0.48
     - +0.63
     - -1.18
     - -0.72
     - -0.55
   * - Zero drift (mV)
     - -4.7
     - +1.9
     - -5.3
     - +0.8
     - -1.1
     - -4.0
     - +0.7
   * - Zero level after trim (mV), 120 to 180
     - 144.8
     - 151.4
     - 146.3
     - 152.4
     - 151.0
     - 141.0
     - 145.8
   * - Law error (dB), 1.0 max
     - 0.17
     - 0.22
     - 0.07
     - 0.11
     - 0.29
     - 0.36
     - 0.40
   * - Smallest step (mV), 1.0 min
     - 6.44
     - 6.66
     - 7.03
     - 7.25
     - 4.40
     - 5.08
     - 5.28
   * - Output above zero at -5 dBm (mV)
     - 216.6
     - 227.3
     - 228.5
     - 238.8
     - 156.8
     - 181.8
     - 191.2
   * - Read-back, stored zero, -14 to -5 dBm (dB), within 2
     - -0.64
     - +0.70
     - -0.48
     - +0.72
     - -1.68
     - -1.89
     - -0.64
   * - Read-back, zero read, -20 to -5 dBm (dB), within 2
     - +0.46
     - +0.67
     - +0.51
     - +0.70
     - -1.56
     - -1.01
     - -0.84
   * - Buffer compression, 0.98 min
     - 1.007
     - 1.008
     - 1.008
     - 1.009
     - 1.014
     - 1.018
     - 1.016
   * - Output less load node at -5 dBm (mV)
     - +0.60
     - +0.08
     - -0.05
     - -0.49
     - -3.20
     - -3.72
     - -4.22

Every binding row holds at every crossing, and so does every row of the
project's own that the crossings run. The stored-trim read-back at
-14 dBm now holds at both fast, hot, low-supply crossings (section 4.3).
Three rows that the configuration holds to named corners are printed here
but not judged: the typical swing (156.8 mV at ff_bcs_1v08, a
fast-process figure against the typical row), the follow check (up to
-4.2 mV at the fast crossings, the slope of the buffer's error as at the
fast corner) and the low-supply margin (-1.25 dB at ff_bcs_1v08, the fast
corner at 1.08 V itself). The untrimmed zero leaves its stretch window at
ss_bcs (119.7 and 123.8 mV) and ff_wcs (171.4 and 177.4 mV), where the
rhigh spread of R_L meets a zero current that is mostly reference. The
swing codes stay three or more codes off both rails and the zero codes
five or more.

4 Failures
==========

4.1 Swing DAC rail at ss with bcs passives
------------------------------------------

The first run of these crossings found the swing trim on s = 15 at both
ss_bcs crossings (99.1 mV at -8 dBm against 100 mV), so every trimmed bench
stopped there. The swing DAC was recentred and widened and the zero DAC's
base cut to one unit (design notes, section 3.15). The table above is from
the run after that change.

4.2 Gain hold at fast and hot with a low supply
-----------------------------------------------

At ff, 85 C and 1.08 V the power read at -8 dBm is 2.09 dB (bcs) and
2.19 dB (wcs) low, against the 2 dB of the gain-hold row, while the same
transistors and temperature at 1.32 V read 1.11 dB (the fast corner) and
1.25 dB low. The swing moves about 1.1 dB between 1.08 and 1.32 V at both
ends of the temperature range. Three causes were read from scratch
transients at ff, 85 C with no RF:

- The detector's drain follows the supply through the PMOS diode, so
  drain-induced barrier lowering raises its current by 11% from 1.08 to
  1.32 V beyond the bias.
- The PTAT cell's current rises 7% over the same range, because the drains
  of its K = 8 device and its PMOS copy also follow the supply.
- The zero level falls 7 mV at 1.08 V against the value stored at 1.2 V,
  which the hold reads as lost swing.

The bias cell now cascodes the PTAT cell's K = 8 device and splits the
zero DAC bias evenly between reference and PTAT current (design notes,
section 3.19). The hold bench alone was run again at both crossings on the
extracted core (``signoff sim crossings/crossings.toml hold --corner
ff_wcs_1v08,ff_bcs_1v08 --samples 0``) and read -1.90 dB (wcs) and
-1.81 dB (bcs), so the row holds there. Before the change the same run on
the extracted core read -2.17 and -2.10 dB. The other benches and
crossings of section 3 were not run again after the change, so the table
above stays a record of the schematic before the core was drawn.

4.3 Stored-trim read-back at fast and hot with a low supply
-----------------------------------------------------------

On the temperature revision, with the stored zero, -14 dBm read 2.21 dB
low at ff_bcs_1v08 and 3.35 dB low at ff_wcs_1v08. The swing there fell
1.23 and 0.92 dB, and the zero fell 3.2 and 8.3 mV from its stored value.
About 3.1 mV of the fall was the zero DAC reference's supply sensitivity
(26 mV/V, design notes section 8.3), and with wcs passives the zero fell
a further 5 mV from 27 to 85 C, whose cause was not split. On the rhigh
revision the zero falls 1.1 and 4.0 mV there,
and -14 dBm reads 1.68 dB (bcs) and 1.89 dB (wcs) low, inside the 2 dB of
the row, so the row left signoff/pending. Its margin at ff_wcs_1v08 is
0.11 dB.

5 First revision record
=======================

The first revision was run at the same crossings on the schematic, after
the swing DAC change of section 4.1, and its table is kept below. That
run ended CROSSINGS FAILED for the gain hold of section 4.2, which was
mended then.

The table below gives the figure of each row at each crossing, and the
trim codes. All are schematic figures.

.. list-table::
   :header-rows: 1
   :widths: 22 11 11 11 11 11 11 11

   * - Figure
     - slow
     - ss_wcs 1.32
     - ss_bcs 1.08
     - ss_bcs 1.32
     - ff_bcs 1.08
     - ff_wcs 1.08
     - ff_wcs 1.32
   * - Input shunt (kohm), 1.5 min
     - 30.9
     - 27.9
     - 29.0
     - 26.1
     - 23.9
     - 24.3
     - 22.6
   * - Phase margin (deg), 60 min
     - 69.6
     - 69.6
     - 64.6
     - 64.4
     - 62.1
     - 65.7
     - 65.6
   * - Unity-gain frequency (MHz)
     - 16.9
     - 17.5
     - 19.2
     - 19.8
     - 16.9
     - 14.7
     - 15.1
   * - Start-up (us), 1.0 max
     - 0.55
     - 0.25
     - 0.52
     - 0.31
     - 0.16
     - 0.10
     - 0.02
   * - Untrimmed zero (mV), stretch 130 to 170
     - 182.0
     - 191.8
     - 148.7
     - 159.2
     - 157.4
     - 176.8
     - 184.9
   * - Trim codes s, z
     - 4, 8
     - 4, 8
     - 12, 6
     - 12, 6
     - 11, 6
     - 3, 8
     - 3, 8
   * - Wake (us), 2.0 max
     - 0.70
     - 0.78
     - 0.58
     - 0.60
     - 0.52
     - 0.67
     - 0.74
   * - Gain hold (dB), within 2
     - +0.20
     - +1.25
     - +0.10
     - +1.19
     - **-2.09**
     - **-2.19**
     - -1.25
   * - Zero level after trim (mV), 120 to 180
     - 151.9
     - 160.4
     - 147.4
     - 158.2
     - 151.1
     - 142.3
     - 149.1
   * - Law error (dB), 1.0 max
     - 0.06
     - 0.13
     - 0.03
     - 0.08
     - 0.17
     - 0.05
     - 0.08
   * - Smallest step (mV), 1.0 min
     - 6.64
     - 7.84
     - 6.79
     - 7.84
     - 3.63
     - 4.29
     - 4.79
   * - Output above zero at -5 dBm (mV)
     - 215.4
     - 259.1
     - 217.2
     - 255.9
     - 123.4
     - 136.6
     - 154.0
   * - Output less load node at -5 dBm (mV)
     - -0.93
     - -2.22
     - -0.87
     - -2.09
     - -2.23
     - -2.37
     - -3.06
   * - Output cascode V_DS at the zero level (mV)
     - 224
     - 239
     - 168
     - 183
     - 162
     - 200
     - 211

Every row passed at every crossing but the gain hold at fast and 85 C with
a 1.08 V supply. The trim codes stay three or more codes off both rails of
the swing DAC and six or more off those of the zero DAC, so the ff transistors with
wcs passives trim without a rail (s = 3, z = 8). The follow check holds only
at the slow corner, where the load node is highest. Elsewhere the output is
up to 3.1 mV under the load node at -5 dBm, which is the slope of the
buffer's error and not a headroom limit (design notes, section 3.6).


