=================
 KITED datasheet
=================

Square-law RF power detector for the transmit power-control loop of a
2.4 GHz radio, on IHP SG13G2.

1 Description
=============

KITED taps the 50 ohm line between a PA driver and its output stage, or
the PA output itself, and turns the carrier into an envelope voltage that
rises with the carrier power. A capacitive divider drives the gate of a
common-source NMOS detector in weak inversion, whose mean drain current
grows with the square of the gate amplitude. The divider has two coupling
capacitors, one from rf for the line tap and one 15 dB weaker from rfpa
for the PA-output tap, and the pin not in use is tied to vss. The gate is
biased through rhigh from vgb, and an undriven replica with its own
identical gate network carries the same bias current. Both drains are
cascoded from a bias stack that holds them near vgb, so the detector
current does not follow the supply. PMOS mirrors copy both currents 1:1,
a cascoded NMOS sink turns the replica copy into a sink, and the
difference flows through a series rhigh resistor into a grounded,
switched rhigh load. The output above the zero-input level is therefore
nearly proportional to the carrier power in mW.

The detector bias comes from a self-biased PTAT cell built with rhigh, so
the sheet resistance cancels from the swing, which follows the ratio of
the load to R_p and the detector's weak-inversion law. An NMOS in triode at the grounded end of the load carries a quarter
of it at 27 C. Its resistance rises with temperature as rhigh's falls, so
the load holds within 2.5% from 0 to 85 C and the swing loses about
0.9 dB at 85 C instead of the 1.4 dB of an all-rhigh load. A
binary-weighted current DAC adds the zero-input current into the fold
node, and the load is a switched resistor DAC. Two 4-bit pin codes
therefore set the zero-input level (z) and the swing (s). Both are found
once at 1.2 V and 27 C and then held. A PMOS-input five-transistor OTA
in unity gain drives the output into the next stage. All devices are
sg13_lv MOS, rhigh and cap_cmim from the PDK.

2 Pins
======

The macro has the pins below. The code pins are static logic levels.

.. list-table::
   :header-rows: 1
   :widths: 18 18 64

   * - Name
     - Direction
     - Function
   * - vdd
     - supply
     - Positive supply
   * - vss
     - supply
     - Ground
   * - rf
     - analog input
     - Line tap on the 50 ohm line between PA driver and output stage,
       AC-coupled inside, tied to vss when rfpa is used
   * - rfpa
     - analog input
     - PA-output tap, AC-coupled inside, 15 dB weaker than rf, tied to vss
       when rf is used
   * - iref
     - analog input
     - Bias reference, current sunk from the pin
   * - en
     - digital input
     - High enables, low powers the macro down
   * - avg
     - digital input
     - High selects the averaging mode (time constant about 1 us), low the
       fast mode
   * - z3 z2 z1 z0
     - digital input
     - Zero-input level code (z3 is the MSB), held after trim
   * - s3 s2 s1 s0
     - digital input
     - Swing code (s3 is the MSB), held after trim, load resistance rises with s
   * - vout
     - analog output
     - Envelope voltage, pulled to vss while en is low

3 Operating conditions
======================

The macro is specified under the conditions below. The carrier power is
the available power of the 50 ohm source that drives the PA line.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12

   * - Condition
     - Min
     - Typ
     - Max
     - Unit
   * - Supply voltage (vdd)
     - 1.08
     - 1.2
     - 1.32
     - V
   * - Temperature
     - 0
     - 27
     - 85
     - C
   * - Carrier frequency, from a 50 ohm line
     -
     - 2.44
     -
     - GHz
   * - Carrier power, line tap (rf)
     - -20
     -
     - -5
     - dBm
   * - Carrier power, PA-output tap (rfpa), available power of a 50 ohm
       stage into its 50 ohm load
     - -5
     -
     - +10
     - dBm
   * - Reference current (iref)
     -
     - 1
     -
     - uA
   * - Load capacitance (vout)
     -
     - 2
     -
     - pF

4 Electrical characteristics
============================

The figures below come from ``signoff run signoff/kited.toml`` on the
commit that put every resistor on rhigh (zero DAC at 10% PTAT current),
and the last row from
``signoff run signoff/core.toml`` in the fresh-clone CI run of the core
revision, whose core this revision keeps. The run ``signoff run
signoff/kited.toml`` simulates
the whole circuit at three corners: tt (tt devices, 1.2 V, 27 C), slow
(ss devices with wcs passives, 1.08 V, 0 C) and fast (ff devices with bcs
passives, 1.32 V, 85 C). Its mismatch run holds eight fixed-seed samples
at tt and 1.2 V, each at 0 C and at 85 C. In this run kited_core is the
extracted netlist of its layout (capacitance only, parallel fingers folded
into m) and the other four cells are their schematics, which the table
calls the extracted core. The sign-off command's own table labels these
rows "met on the schematic", and its notes name the five cells simulated
from their SPICE netlists, among which kited_core is not. The run
``signoff run signoff/core.toml`` simulates the extracted core alone.
Every trimmed row uses the codes that each corner's part trimmed to at
1.2 V and 27 C (section 5). Line-tap rows are read with rfpa tied to vss,
and PA-output rows with rf tied to vss.

In the table, typical is the tt figure. Minimum and maximum are the
extremes over the corners and mismatch samples at which a row is run, so a
row run at one condition other than tt shows the same figure in both, and a
row run at tt alone gives its figure as typical only. The limits are the
specification's where the specification names the row, and the project's
own otherwise (the second phase margin limit, compression, noise, droop,
supply shift, input capacitance, the read-back, low-supply, every-corner
supply and buffer-alone rows, the PA-output rows, and the two rows after
the model). The temperature coefficients have no limit; they are
published for the loop to correct the reading.

.. list-table::
   :header-rows: 1
   :widths: 20 22 7 7 7 6 11 20

   * - Parameter
     - Condition
     - Min
     - Typ
     - Max
     - Unit
     - Limit
     - Source
   * - Law error
     - -20 to -5 dBm in 3 dB steps, output above the zero-input level
       against a unit-slope fit in dB
     - 0.17
     - 0.19
     - 0.29
     - dB
     - 1.0 max
     - extracted core, ``signoff run signoff/kited.toml``
   * - Output above the zero-input level
     - -5 dBm, tt
     - 
     - 208.8
     - 
     - mV
     - 150 min
     - extracted core, ``signoff run signoff/kited.toml``
   * - Smallest step
     - Rise between adjacent levels, no RF and -20 to -5 dBm
     - 4.63
     - 6.17
     - 6.44
     - mV
     - 1.0 min
     - extracted core, ``signoff run signoff/kited.toml``
   * - Gain hold
     - -8 dBm, power read with the stored S8 and V0, codes held,
       corners and 16 mismatch samples
     - -0.84
     - +0.03
     - +0.46
     - dB
     - -2.0 to +2.0
     - extracted core, ``signoff run signoff/kited.toml``
   * - Zero-input level after trim
     - No RF, codes held, corners and 16 mismatch samples
     - 144.8
     - 146.9
     - 157.6
     - mV
     - 120 to 180
     - extracted core, ``signoff run signoff/kited.toml``
   * - Untrimmed zero-input level
     - z = s = 8, no RF, eight mismatch samples at each corner
     - 130.3
     - 
     - 169.9
     - mV
     - 130 to 170, stretch
     - extracted core, ``signoff run signoff/kited.toml``
   * - Rise time
     - Step from no RF to -5 dBm, 10 to 90%
     - 29.8
     - 29.9
     - 29.9
     - ns
     - 60 max; 35 max, stretch
     - extracted core, ``signoff run signoff/kited.toml``
   * - Input shunt resistance, rf
     - 2.44 GHz, z = s = 8, rfpa tied to vss
     - 8.7
     - 10.3
     - 11.9
     - kohm
     - 1.5 min
     - extracted core, ``signoff run signoff/kited.toml``
   * - Input capacitance, rf
     - As above
     - 208
     - 221
     - 236
     - fF
     - 260 max
     - extracted core, ``signoff run signoff/kited.toml``
   * - Input shunt resistance, rfpa
     - 2.44 GHz, z = s = 8, rf tied to vss
     - 261
     - 312
     - 359
     - kohm
     - 5 min
     - extracted core, ``signoff run signoff/kited.toml``
   * - Input capacitance, rfpa
     - As above
     - 48
     - 53
     - 58
     - fF
     - 200 max
     - extracted core, ``signoff run signoff/kited.toml``
   * - Buffer phase margin
     - Loop gain into 2 pF, worst of three load levels
     - 66.9
     - 68.4
     - 70.9
     - deg
     - 60 min; 63 min
     - schematic (bias and buffer), ``signoff run signoff/kited.toml``
   * - Buffer compression
     - Incremental gain from -8 to -5 dBm over that from no RF
       to -14 dBm
     - 1.007
     - 1.009
     - 1.013
     - 
     - 0.98 min
     - extracted core, ``signoff run signoff/kited.toml``
   * - Output noise
     - 1 kHz to 10 MHz, no RF, z = s = 8
     - 548
     - 632
     - 632
     - uV rms
     - none
     - extracted core, ``signoff run signoff/kited.toml``
   * - Noise ratio
     - Output change from -20.5 to -19.5 dBm over the rms output
       noise, z = s = 8
     - 1.83
     - 2.47
     - 2.96
     - 
     - 1.5 min; 2.5 min at tt, stretch
     - extracted core, ``signoff run signoff/kited.toml``
   * - Droop excursion
     - 80 mV supply droop in 20 ns, held 300 ns, under -8 dBm,
       output averaged over one carrier period, z = s = 8
     - 7.3
     - 7.3
     - 8.5
     - mV
     - 10 max
     - extracted core, ``signoff run signoff/kited.toml``
   * - Swing against supply
     - -8 dBm swing, settled at vdd and vdd - 80 mV, per 100 mV
     - 0.059
     - 0.059
     - 0.085
     - dB
     - 0.1 max
     - extracted core, ``signoff run signoff/kited.toml``
   * - Supply current, enabled
     - Codes 1111, the larger of no RF and -5 dBm, tt
     - 
     - 100.7
     - 
     - uA
     - 160 max
     - extracted core, ``signoff run signoff/kited.toml``
   * - Power-down current
     - en low, reference excluded, codes 0000 and 1111, fast
     - 35.3
     - 
     - 44.0
     - nA
     - 200 max
     - extracted core, ``signoff run signoff/kited.toml``
   * - Wake time
     - en rising with avg low, to within 1% of the settled zero-input
       level, no RF
     - 0.83
     - 0.98
     - 1.13
     - us
     - 2.0 max
     - extracted core, ``signoff run signoff/kited.toml``
   * - Bias start-up
     - PTAT cell and vgb diode to 90% of their settled currents after an
       en step or a 1 us or 10 us supply ramp, the slowest
     - 0.17
     - 0.32
     - 0.49
     - us
     - 1.0 max
     - extracted core, ``signoff run signoff/kited.toml``
   * - Model against transistors
     - -20 to -5 dBm, trimmed, tt
     - 
     - 0.19
     - 
     - dB
     - 0.5 max
     - model against the extracted core, ``signoff run signoff/kited.toml``
   * - Model as shipped, PA-output tap
     - -5 to +10 dBm, trimmed in this mode, tt
     - 
     - 0.19
     - 
     - dB
     - 0.5 max
     - model against the extracted core, ``signoff sim signoff/kited.toml
       pa --corner tt`` after its defaults were set from this run
   * - Averaging time constant
     - avg high, 10 to 90% of a no-RF zero-code step, codes 4 to 12
     - 2.05
     - 2.17
     - 2.46
     - us
     - 1.54 to 2.86
     - extracted core, ``signoff run signoff/kited.toml``
   * - Noise ratio, averaging
     - avg high, as the noise ratio above
     - 6.25
     - 9.23
     - 11.36
     - 
     - 4.5 min
     - extracted core, ``signoff run signoff/kited.toml``
   * - Zero level, averaging less fast
     - No RF, settled, z = 4, s = 8
     - +0.004
     - +0.011
     - +0.048
     - mV
     - -0.5 to +0.5
     - extracted core, ``signoff run signoff/kited.toml``
   * - Law error, zero code two steps below its trim
     - As the law error, fast
     - 0.68
     - 
     - 0.68
     - dB
     - 1.0 max
     - extracted core, ``signoff run signoff/kited.toml``
   * - Output less load node
     - -5 dBm, slow
     - +0.60
     - 
     - +0.60
     - mV
     - -1.0 to +1.0
     - extracted core, ``signoff run signoff/kited.toml``
   * - Law error, PA-output tap
     - -5 to +10 dBm in 3 dB steps, trimmed in this mode
     - 0.13
     - 0.17
     - 0.26
     - dB
     - 1.0 max
     - extracted core, ``signoff run signoff/kited.toml``
   * - Gain hold, PA-output tap
     - +7 dBm, stored S8 and V0 of this mode, codes held
     - -0.83
     - +0.03
     - +0.17
     - dB
     - -2.0 to +2.0
     - extracted core, ``signoff run signoff/kited.toml``
   * - Power read back, stored zero
     - -14 to -5 dBm, P = -8 dBm + 10 log10((vout - V0)/S8)
       with the 27 C V0 and S8, less the true power, worst
     - -0.84
     - +0.16
     - +0.16
     - dB
     - -2.0 to +2.0
     - extracted core, ``signoff run signoff/kited.toml``
   * - Power read back, zero read
     - -20 to -5 dBm, as above with V0 read at the corner, worst
     - -1.34
     - +0.16
     - +0.46
     - dB
     - -2.0 to +2.0
     - extracted core, ``signoff run signoff/kited.toml``
   * - Power read back at -14 dBm
     - Stored V0 and S8, 16 mismatch samples at 0 and 85 C
     - -0.59
     - 
     - +0.27
     - dB
     - -2.0 to +2.0
     - extracted core, ``signoff run signoff/kited.toml``
   * - Gain hold at low supply
     - -8 dBm, fast corner with the supply at 1.08 V
     - -1.25
     - 
     - -1.25
     - dB
     - -2.0 to +2.0; 1.4, stretch
     - extracted core, ``signoff run signoff/kited.toml``
   * - Swing temperature coefficient
     - Swing change with the zero read at the corner, mismatch
       mean, 0 to 27 C and 27 to 85 C
     - -0.0171
     - 
     - -0.0139
     - dB/K
     - none
     - extracted core, ``signoff run signoff/kited.toml``
   * - Zero temperature coefficient
     - Zero drift from its 27 C value, mismatch mean, 0 to 27 C
       and 27 to 85 C
     - +32
     - 
     - +49
     - uV/K
     - none
     - extracted core, ``signoff run signoff/kited.toml``
   * - Supply current, every corner
     - Codes 1111, the larger of no RF and -5 dBm
     - 74.1
     - 100.7
     - 158.4
     - uA
     - 160 max
     - extracted core, ``signoff run signoff/kited.toml``
   * - Buffer alone, output less input
     - 0.37 V through 40 kohm into 2 pF, slow
     - -0.08
     - 
     - -0.08
     - mV
     - -1.0 to +1.0
     - schematic (buffer), ``signoff run signoff/kited.toml``
   * - Input shunt resistance of the core alone
     - 2.44 GHz, vgb and vbc from copies of the bias stacks,
       fold into a resistor near the typical trim
     - 8.7
     - 10.4
     - 11.6
     - kohm
     - 1.5 min
     - extracted core, ``signoff run signoff/core.toml``

Every row that has a limit is met at the three corners and on the
mismatch samples, but for one stretch row: the noise ratio at tt reads
2.47 against the 2.5 stretch target.

The power is read from the output as P = -8 dBm + 10 log10((vout - V0)/S8)
with the V0 and S8 stored at the trim. With the stored V0 it holds within
2 dB from -14 to -5 dBm at the three corners and in the mismatch run. Below
-14 dBm the zero's drift weighs against a few millivolts of signal: at the
slow corner the zero falls 4.7 mV (of which about 3 mV comes from the
1.08 V supply, at 26 mV/V) and -20 dBm then reads -5.5 dB low. A loop that
reads the zero (no RF) before each burst reads within 1.4 dB from -20 to
-5 dBm at every corner. For a loop that corrects temperature itself, the
swing changes by -0.0171 dB/K below 27 C and -0.0139 dB/K above it, and
the zero by +32 and +49 uV/K (means of eight samples; the swing's range
is -0.0160 to -0.0182 dB/K cold and -0.0129 to -0.0148 dB/K hot, and at
the fast corner -1.01 dB at 85 C). At the crossings of fast transistors,
85 C and a 1.08 V supply the stored zero reads -14 dBm 1.68 dB (bcs) and
1.89 dB (wcs) low, inside the 2 dB of the read-back row (Crossings,
section 3).

A reading at -20 dBm at the line tap carries noise of about 1/2.5 dB rms
at tt and 1/1.8 dB at fast, since 1 dB there is 2.47 and 1.83 times the
rms output noise. The error falls as the square root of the number of
independent readings, so averaging four readings taken at least 100 ns
apart holds it to about 0.3 dB rms at fast, and nine to 0.2 dB. The
averaging mode (section 8) does the same in the circuit and holds it to
1/9.2 dB rms at tt and 1/6.3 dB at fast. The spot noise is 528, 226 and
153 nV/rtHz at 10 kHz, 1 MHz and 10 MHz at tt. It rises toward low
frequencies, so readings spread over more than about 10 us gain less
than the square root of their number.

An 80 mV supply droop in 20 ns moves the output by at most 7.3, 8.5 and
7.4 mV at tt, slow and fast, mostly as a dip that peaks within the first
40 ns. Of that, the zero-input level shifts -1.8, -2.9 and -1.0 mV for as
long as the droop lasts, and the swing moves by the supply figure in the
table.

.. image:: datasheet_output.png

The output above the zero-input level rises in proportion to the carrier
power at every corner. Made by doc/plots.py from the law bench of
``signoff run signoff/kited.toml`` on the extracted core.

.. image:: datasheet_law_error.png

Each point is the deviation of the trimmed output from the unit-slope fit,
against the 1 dB limit. Made by doc/plots.py from the law bench of
``signoff run signoff/kited.toml`` on the extracted core.

.. image:: datasheet_readback.png

The power read back from the 27 C trim, less the true power, with the
stored zero (solid) and with the zero read at the corner (dotted). The
stored zero at the slow corner reads -20 dBm 5.5 dB low, below the plot.
Made by doc/plots.py from the law bench of ``signoff run
signoff/kited.toml`` on the extracted core.

.. image:: datasheet_gain_hold.png

The power read at -8 dBm with the 27 C trim stays within 2 dB at each
corner's temperature and on every mismatch sample. Made by doc/plots.py
from the gain-hold rows of ``signoff run signoff/kited.toml`` on the
extracted core.

5 Trim procedure
================

Each part is trimmed once at 1.2 V and 27 C from settled outputs alone. An
RF reading is the mean output over the last 20 carrier periods of a 160 ns
carrier, and a no-RF reading is the mean output of a settled transient.
The swing is the -8 dBm reading less the no-RF reading at the same codes.
The procedure runs in two steps:

1. With z at 8, s is found along a line. The swing DAC's load is
   R_0 + s R_u, so the swing at s = 8 and the ratio R_0/R_u (12.8 codes)
   give a first code; the line through the two readings nearest 100 mV
   gives the next, until its pick has been read, and the reading nearest
   100 mV wins (the lower code on a tie). A part needs two RF readings
   when the first code is right. The trim command (``make trim``) keeps
   successive approximation on both codes, which needs no ratio and reads
   four or five.
2. With s held, z is found the same way on the no-RF output, nearest
   150 mV, from a line whose zero lies about 1.3 codes below z = 0.

The trim stores two values with the codes. S8 is the swing at -8 dBm at
the final s and z = 8, and V0 is the no-RF output at the final codes, both
at 27 C. In use the carrier power is read back from the absolute output as

    P = -8 dBm + 10 log10((vout - V0) / S8)

so a drift of the zero-input level counts against the gain hold, while the
zero code's own step does not. A code that ends on 0 or 15 is out of
range, and so is a code whose reading falls as it rises. The trim check
then fails with "trim code at a rail" or "reading falls as the code
rises", and every trimmed bench fails with it rather than report figures
from a part that could not be trimmed.

The codes and stored values that each corner's part reached in
``signoff run signoff/kited.toml`` (extracted core, trimmed at 1.2 V and
27 C with that corner's devices and passives) are listed below.

.. list-table::
   :header-rows: 1
   :widths: 20 15 15 25 25

   * - Corner
     - s
     - z
     - S8 (mV)
     - V0 (mV)
   * - tt
     - 6
     - 9
     - 100.80
     - 146.95
   * - slow
     - 4
     - 10
     - 97.65
     - 149.53
   * - fast
     - 8
     - 9
     - 99.95
     - 152.08

At the PA-output tap the trim runs the same way at +7 dBm with rf tied to
vss, and it reaches the same codes at the three corners, with S8 of
100.85, 97.31 and 100.46 mV.

``make trim`` trims a tt part at 1.2 V and 27 C on the extracted core and
the schematic cells, and prints its codes, V0, S8 and the output at each
power from -20 to -5 dBm, each reading as it lands. ``TAP=pa`` trims and
sweeps at the PA-output tap, and ``MODE=avg`` runs the final sweep in the
averaging mode. The search itself always runs in the fast mode, because
the two modes settle to the same zero level. The sweep's levels run side
by side, one ngspice process a level. The search takes a callback that
returns one settled output, so the same procedure can trim the model or a
measured part.

6 Model
=======

The real-number SystemVerilog model ``kited_model`` (model/kited.sv) maps
the available carrier power at the tap in use (prf_dbm), the tap, the
mode, the die temperature (temp_c, in C), en and the two codes to vout for
the chip's simulations. Its settled output is

    v = R_L(s) (I_Z0 + z I_Zu + g(T) K_tap P) + V_os + dV0(T),    R_L(s) = R_L0 + s R_Lu

with P the available carrier power in mW and K_tap the line tap's or the
PA-output tap's gain. g(T) = 10^(SWING_TC (T - 27)/10) and
dV0(T) = ZERO_TC (T - 27), each with its cold or hot slope, so both
follow temp_c while the model runs. In the fast mode the output follows
the settled value through the envelope pole TAU, and the filter's state
follows the output through TAU_PRE. With avg high the output follows the
filter's state, which follows the load node through TAU_AVG, so a change
of mode starts from the filter's state; the buffer offset is added after
the filter, as in the circuit. After en rises the output is held at 0 V
for T_WAKE, and it stays at 0 V while en is low. An unknown input (X or Z
in Icarus, NaN in either simulator) pulls the output to 0 V with one
message. The ports are listed below.

.. list-table::
   :header-rows: 1
   :widths: 18 14 68

   * - Port
     - Type
     - Function
   * - prf_dbm
     - real in
     - Available power at the tap in use (dBm), none at -100 or below
   * - tap
     - logic in
     - 0 for the line tap (rf), 1 for the PA-output tap (rfpa)
   * - avg
     - logic in
     - 1 for the averaging mode
   * - temp_c
     - real in
     - Die temperature (C)
   * - en, zcode, scode
     - logic in
     - Enable and the two 4-bit codes
   * - vout
     - real out
     - Output voltage (V)

The command bench ``model`` fits every parameter at tt from block runs.
The static ones come from the core, the two DACs and the buffer run as
separate blocks at the trimmed codes; K from the core's detected current
at -20, -12.5 and -5 dBm and K_PA from one run at +2.5 dBm at the PA-output
tap, corrected by the line tap's bend; the temperature slopes from one
no-RF and one -12.5 dBm block run at 0 and at 85 C; TAU and T_WAKE from a
step and an enable edge of the whole circuit; TAU_AVG and TAU_PRE from
no-RF zero-code steps of the whole circuit in each mode. The bench then
runs the model at the trimmed codes in Icarus and compares its output
above the zero-input level with a transistor sweep from -20 to -5 dBm,
which gives the model agreement row of section 4. The ``pa`` bench runs
the model as shipped against its own trimmed sweep at the PA-output tap
(the PA-tap model row). ``make model`` runs the model's self-checking
testbench in Icarus and in Verilator.

The fit of ``signoff run signoff/kited.toml`` at tt on the extracted core
(codes z = 9, s = 6) is listed below, and the model's defaults are these
values. With it the model's output above zero lies within 0.19 dB of the
transistors from -20 to -5 dBm at the line tap, and within 0.19 dB from
-5 to +10 dBm at the PA-output tap (``signoff sim signoff/kited.toml pa
--corner tt`` with these defaults). It reads 0.18 dB high at -20 dBm and
0.08 dB low at -5 dBm, because K is one constant while the transistors'
law rises slightly faster than square at the top of the range, and its
zero level is 140.7 mV against 147.0 mV, because the buffer's offset is
fitted at 0.25 V and is larger near the zero level. The model's
temperature slopes come from block runs of the typical part. They differ
from the mismatch means of section 4 by at most 0.0018 dB/K and
16 uV/K, which is 0.10 dB of swing and 0.9 mV of zero at 85 C. On
entering averaging the transistors' output jumps about 9.6 mV at z = 4
(one buffer offset near that level) and relaxes with TAU_AVG, where the
model jumps by V_os.

.. list-table::
   :header-rows: 1
   :widths: 30 20 20

   * - Parameter
     - Fitted at tt
     - Unit
   * - R_LOAD_0
     - 30.73
     - kohm
   * - R_LOAD_STEP
     - 2.41
     - kohm
   * - I_ZERO_0
     - 0.386
     - uA
   * - I_ZERO_STEP
     - 0.297
     - uA
   * - K_DETECT
     - 14.34
     - uA/mW
   * - K_DETECT_PA
     - 0.455
     - uA/mW
   * - V_OFFSET
     - +2.56
     - mV
   * - TAU
     - 13.6
     - ns
   * - TAU_AVG
     - 0.968
     - us
   * - TAU_PRE
     - 3.30
     - us
   * - T_WAKE
     - 0.919
     - us
   * - SWING_TC_COLD, SWING_TC_HOT
     - -0.0157, -0.0158
     - dB/K
   * - ZERO_TC_COLD, ZERO_TC_HOT
     - +19.7, +33.6
     - uV/K

7 PA-output tap
===============

The PA-output tap serves a loop that samples the PA output itself. The
rfpa pin couples onto the detector gate through a capacitor 0.18 times the
line tap's, so the same gate amplitude needs 15 dB more power, and the
part covers -5 to +10 dBm of the PA stage's available power. rf is tied
to vss in this mode, and its capacitor then joins the gate's shunt arm, so
the line tap's divider is the same in both modes. The part is trimmed in
this mode at +7 dBm to the same 100 mV swing and 150 mV zero-input level,
and the stored S8 and V0 of this mode are used to read the power back as

    P = +7 dBm + 10 log10((vout - V0) / S8)

The pin presents about 310 kohm in parallel with 53 fF at 2.44 GHz (260 to
360 kohm and 48 to 58 fF over the corners), which loads a 50 ohm PA output
by less than 0.01 dB. The law error, gain hold and input rows of this mode
are in section 4.

The plot below gives the trimmed output above the zero-input level at
both taps and the three corners, each tap trimmed in its own mode (law and
pa benches). The two families lie 15 dB apart with the same slope.

.. image:: datasheet_taps.png

8 Averaging mode
================

With avg high, a low-pass of about 1 us lies between the load node and
the buffer, so the envelope band narrows from about 6.6 MHz to 250 kHz
and a reading at -20 dBm carries about a quarter of the fast mode's
noise. Its resistor is an NMOS in triode of about 270 kohm whose gate
sits one diode drop above the buffer output, the diode carrying a copy of
the reference, and its capacitor a 3 pF MIM. The time constant therefore
follows the MIM and the square root of the mobility, not a sheet
resistance. With avg low, the buffer input follows the load node through
one switch and the filter follows the buffer output through a further
1.35 Mohm, so a change to averaging starts near the present reading, one
buffer offset high (2 to 10 mV), and relaxes with the filter's time
constant. No DC current flows in the filter, so the settled output is
the same in both modes and one trim serves both. The pin may change while
the part is enabled and under a carrier.

With avg high through the enable edge the output rises with the filter
from 0 V, so the wake misses the 2 us of the wake row.

The table below gives the mode's figures, each from ``signoff run
signoff/kited.toml`` on the extracted core and the other cells'
schematics at tt, slow and fast.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 10 14

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Limit
   * - Time constant, 10 to 90% rise of a no-RF zero-code step (codes 4
       to 12, s = 8)
     - 2.05
     - 2.17
     - 2.46
     - us
     - 1.54 to 2.86
   * - Settled no-RF output, averaging less fast
     - +0.004
     - +0.011
     - +0.048
     - mV
     - -0.5 to +0.5
   * - 1 dB at -20 dBm over the rms output noise, 1 kHz to 10 MHz
     - 6.25
     - 9.23
     - 11.36
     - 
     - 4.5 min
   * - rms output noise, 1 kHz to 10 MHz, codes 8 and 8
     - 160
     - 169
     - 169
     - uV
     - none

The RF records of ``make records`` (extracted core and schematic cells,
tt, outside CI) give the mode under a carrier. At -5 dBm the settled
output in the averaging mode lies 0.032 mV below the fast reading. At
-8 dBm, with the fast mode held 5 us after the carrier starts, raising
avg dips the output by 34.7 mV, because the filter has not yet followed
the new level, and it settles into 0.1 dB of power 2.63 us after the
edge; dropping avg returns the fast reading within 0.1 dB in 0.02 us. At
the PA-output tap, 2 us of +15 dBm followed by +7 dBm reads +0.020 dB
from the +7 dBm reading 1 us after the step, in the fast mode. The
switching record's own precondition, the filter within 0.01 dB of the
output before avg rises, is missed at 2.27 dB and stands in
signoff/pending.

Below 100 kHz the output noise is the mirrors' and the detector's flicker
noise, which the filter does not reach, so the averaging mode gains a
factor of 3.4 to 3.8 in noise and not the square root of the band ratio.
The plot below gives the output noise density in both modes.

.. image:: datasheet_noise.png

9 Layout
========

kited_core is drawn from the PDK's Magic device generators and measures
74.0 um by 120.2 um (8,897 um2). The two gate networks lie side by side
at the bottom, each the mirror image of the other, with the shunt inside
and the two coupling capacitors outside. The detector and replica take
two rows of ten two-finger units above them, alternating between detector
and replica along and between the rows, with a tied dummy at each row end.
One row of cascodes follows, then the two PMOS mirrors, each one row of
diode, copy, copy, diode with shorted dummies at both ends and mirrored
about the array's centre line. The NMOS sink and its cascodes sit at the
top, centred over the detector's copy so that fold rises straight to the
output cascode, and the vgb decoupling capacitor lies over the metal4
columns on the right.

``signoff run signoff/core.toml`` finds no DRC violation in the kit's
KLayout deck and an LVS match of 25 devices and 9 ports against the core's
schematic. Its DRC runs no antenna rules and no density rules on this cell.
The same run catches its planted layout fault (replica gates contacted
under the detector's gate track) by LVS.

.. image:: datasheet_layout.png

The drawn core, with the gate networks at the bottom and the transistor
rows above them. Drawn by layout/plot_layout.py from the GDS that
``make layout`` writes, whose geometry is the one that
``signoff run signoff/core.toml`` checked.
