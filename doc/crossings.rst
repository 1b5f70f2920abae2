===========
 Crossings
===========

The sign-off corners put slow transistors with wcs passives at 1.08 V and
0 C, and fast transistors with bcs passives at 1.32 V and 85 C. The ranges
of the specification also allow the crossings below, which were run once
outside CI on the schematic with nominal devices (no mismatch). Each block's
shortest bench was run at each crossing, together with the trimmed benches
of the whole circuit.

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
there but not judged. The figures below come from that run on the circuit
as committed with this record, after the swing DAC change of section 4.1.
It ended CROSSINGS FAILED, for the gain hold of section 4.2 alone, which has since been mended (section 4.2).

3 Results
=========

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

The core revision of design notes section 7 was not run at the crossings,
so every figure of this record belongs to the first revision.
