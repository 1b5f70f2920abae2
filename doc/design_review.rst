=================
1 Design review
=================

KITED is a square-law RF power detector whose plan was reviewed by hand
calculation before any design work, and again after the first cut had been
simulated and the plan repaired. Every case below failed for the plan or the
first cut as it then stood, and the plan was changed as stated without easing
any limit of the specification. The table gives each case with the test or run
that covers it. The sign-off run is ``signoff run signoff/kited.toml`` as
``make check`` makes it, with its benches at tt, slow and fast and the
eight-sample mismatch run at tt, 0 and 85 C. The crossing runs are
``make crossings``, made once outside CI and recorded in the crossings
record (doc/crossings.rst). The design notes give the result of each case
where it was changed, and the README's results table gives every row of
the last sign-off run. Where the circuit as built departs from a fix below
(a fold ratio of 1, R_b of 1 kohm, a cascoded sink and detector), the
design notes give the change and its reason.

Cases R24 to R31 come from a review of the signed-off first revision read
as a transmit loop uses it, as a power meter, and R32 to R36 from a review
of the plan for the second revision. R24, R27, R30, R31, R33 and R34 were
closed by the temperature revision that followed the core revision (design
notes section 8), and R35 and R36 by the averaging mode (design notes
section 9). R37 comes from a review of the averaging revision against the
specification's device list and was closed by returning every resistor
to rhigh (design notes section 10).

.. list-table::
   :header-rows: 1
   :widths: 5 34 8 29 24

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R1
     - The cell's NMOS share the substrate, so the PTAT current is
       U_T ln(K)/R_p (0.72 uA at R_p = 75 kohm, not 1 uA). With g(IC) near
       0.77 and the gate capacitance in the divider, s = 8 gives 47 to 60 mV
       at -8 dBm against 100 mV, s = 15 only 58 to 74 mV, and -5 dBm 122 to
       156 mV against the 150 mV main-function row.
     - serious
     - Swing equation corrected. R_p is about 54 kohm, N is 3 and the
       detector sits at IC 0.1 or less. The load DAC is centred from the
       first-cut run so that s = 7.5 gives 100 mV at tt.
     - ``law`` at tt (``detect_typical``, untrimmed swing at -8 dBm and both
       codes printed). Trim tests at both rails.
   * - R2
     - The weak-inversion sink at the load node conducts in reverse by about
       13 exp(-V0/U_T) of 1/R_L, which is 0.21 at ff and 85 C with V0 at
       128 mV. -20 dBm then reads 0.8 dB low and the law error reaches 0.8 to
       0.9 dB of its 1.0 dB limit. Sizing cannot remove it.
     - serious
     - A series rhigh R_s of about 20 kohm between fold and load lifts the
       sink's drain by about 70 mV (ratio below 0.02). The buffer's NMOS
       mirror has V_DS,sat of 0.1 V or less at 85 C. R22 ties R_s to R_L.
     - ``forced`` (the law with z forced two steps below its trimmed value)
       at fast in the sign-off run, held by the project's row
       law_error_forced_zero, and ``law`` at the ff, 85 C, 1.08 V crossing.
   * - R3
     - At the slow corner R_b grows from 100 to 133 kohm and the gate network
       to 1.09 pF, so 8 tau is 1.16 us. With the slower bias start, wake takes
       1.95 to 2.04 us against 2 us.
     - serious
     - R_b is about 50 kohm, vgb is decoupled inside the core, and every wake
       term is budgeted at the slow corner.
     - ``wake`` (``wake_time``) at slow in the sign-off run (the slow corner
       is the ss, 0 C, 1.08 V crossing), and ``wake`` at the other crossings.
   * - R4
     - Long lv NMOS have n near 1.15 in the PSP card rather than 1.37, so x at
       -5 dBm is 1.8 at 27 C and 2.0 at 0 C. The I0 excess left after the fit
       is 0.6 to 0.7 dB.
     - serious
     - The divider is set for x of 1.5 or less at -5 dBm and 0 C, counting
       the simulated n and the gate capacitance, with the detector at IC 0.1
       or less. R21 tightens k.
     - ``law`` at slow and fast (``law_error``, deviation printed at each
       level).
   * - R5
     - 20 nA a path over 13 analog paths and 9 inverters comes to about
       300 nA against 200 nA at ff and 85 C, where a minimum-length NMOS leaks
       up to about 30 nA/um.
     - serious
     - At most 8 nA a path, listed path by path. Each path stacks its gated-off
       analog device with a narrow minimum-length device held off. The four
       swing-switch inverters that R13 keeps are counted.
     - ``pd`` (``powerdown_current``) at the fast corner, its only corner,
       with codes 0000 and 1111 and each block's share printed.
   * - R6
     - 300 ns RF windows, trims that repeat every no-RF reading at a 20 ps
       step, the core's analog configuration and the planted faults need
       4,100 to 4,400 CPU seconds, about 35 minutes on 2 cores.
     - serious
     - RF readings are 150 ns. No-RF readings are short coarse transients,
       never an operating point, because the PTAT cell has a zero-current
       state. A trim makes at most five RF runs, and the core's analog row is
       its short AC input-resistance bench.
     - Whole sign-off runs on all cores and with two jobs, timed and
       recorded in the design notes. Trim test trim-2.2 (at most five RF
       readings).
   * - R7
     - With codes held, -5 dBm at ss, 1.08 V and 0 C puts the load at 0.39 to
       0.42 V, 30 mV under the planned 0.45 V buffer ceiling before the tail
       switch takes its share.
     - minor
     - The load span is stated as 0.12 to 0.42 V, and the buffer's input
       ceiling must be 0.47 V or more there, switch included.
     - ``law`` at slow in the sign-off run, which prints vout less the load
       node at -5 dBm, held within 1 mV by the project's row buffer_follow.
       The buffer's ceiling at slow comes from ``bench/buf_dc.sp``.
   * - R8
     - R_L follows the sheet resistance and the reference share of the zero
       current does not, so V0 at mid codes is about 130 mV at fast and 174 mV
       at slow before mismatch, outside the 130 to 170 mV stretch window.
     - minor
     - None. No allowed device removes it without spoiling the temperature
       null of V0. The stretch row stays printed as unmet.
     - ``untrimmed`` (``zero_untrimmed``, stretch), 8 samples at tt, slow and
       fast.
   * - R9
     - Code 15 of the zero DAC reached +21.9% where the fast corner needs up
       to +22%.
     - minor
     - The DAC is centred on z = 7.5 and covers 0.7 to 1.3 of nominal. R20
       widens it further.
     - The trim's rail report, and the trim tests at both rails (trim-3.1 to
       trim-3.7).
   * - R10
     - The detector's inversion level rises by about 37% at 85 C, so the hold
       at -8 dBm is -0.9 to -1.25 dB for IC from 0.01 to 0.3, plus -0.1 dB
       from the sink.
     - minor
     - The budget line is restated as 1.2 dB and the detector is kept at
       IC 0.1 or less. R14 and R23 carry it further.
     - ``hold`` (``gain_hold``) at fast and ``gain_hold_mismatch`` at 85 C.
   * - R11
     - The self-biased PTAT cell had no start-up scheme, so its zero-current
       state could not be ruled out.
     - minor
     - A start-up device injects current while the cell is below a fifth of
       its current and is released by the cell.
     - ``startup`` (``bias_startup``), enable step and supply ramp at every
       corner.
   * - R12
     - The hold bench subtracted the corner's own no-RF output. A part trimmed
       to 150 mV and 250 mV at -8 dBm, whose zero falls 20 mV and gain 1.5 dB
       at 85 C, reads -1.5 dB and passes, while a loop that knows only the
       27 C values reads 2.9 dB low.
     - serious
     - The trim stores the zero level and the -8 dBm output at 27 C, and the
       hold reads the power from the absolute output. The budget carries a
       5 mV zero-drift line (1.55 dB in all). R19 corrects the stored values.
     - ``hold`` (``gain_hold``) at every corner and ``gain_hold_mismatch``.
   * - R13
     - A swing switch driven straight from its pin shorts its segment on a
       high bit, so R_L falls as s rises. The search ends at s = 15 with
       75 mV at -8 dBm, and the table can still pass.
     - serious
     - The switches are driven through inverters, so R_L rises with s. Every
       trimmed bench fails when the trim ends on a rail.
     - Trim tests at both rails (trim-3.1 to trim-3.7), and ``law`` printing
       both codes.
   * - R14
     - In the first cut each detector unit carries 1.56 uA at a V_DS of about
       0.6 V, while the vgb diode carries 1.02 uA at 0.19 V (drain-induced
       barrier lowering at L = 1 um). The detector sits near IC 0.3 and the
       swing at tt falls 1.7 dB from 27 to 85 C against 0.8 dB planned.
     - serious
     - The detector is brought to IC 0.1 or less (wider or longer units, or
       less current), and IC is checked on the detector's own operating point.
     - ``hold`` (``gain_hold``) at fast and ``gain_hold_mismatch`` at 85 C,
       with the detector's gm/I_D printed in the design notes.
   * - R15
     - In the first cut, s = 8 gives 59.5 mV at -8 dBm against 100 mV and
       117 mV at -5 dBm against the 150 mV main-function row. At 27 C the
       swing spreads from 0.80 (ff) to 1.17 (ss) of typical, which a 25% DAC
       reaches only at its rails.
     - serious
     - The gain is raised by about 1.7 and the swing DAC is widened to 0.7 to
       1.35 of nominal.
     - ``law`` at every corner (``detect_typical`` at tt, untrimmed swing and
       both codes printed), and the trim tests at both rails.
   * - R16
     - In the first cut z = 8 gives 183.5 mV at tt, so 150 mV needs z near 3,
       and the slow corner (198.5 mV) needs less still.
     - serious
     - The zero current is recentred so that z = 7.5 gives 150 mV at tt with
       the rescaled load.
     - ``law`` printing the zero code at every corner, and ``zero_level``.
   * - R17
     - With enable low, the clamp on iref carries the 1 uA reference and its
       10 Mohm from vdd, so the supply reads 1.17 uA at fast although the
       specification excludes the reference.
     - serious
     - The pd bench subtracts the current that the reference draws out of the
       iref pin and prints each block's share.
     - ``pd`` (``powerdown_current``) at the fast corner with codes 0000 and
       1111.
   * - R18
     - Mirror offsets (detector pair 32 um2 a side, PMOS diode and copies 3
       and 9 um2, sink 12 um2 a side) add to 0.5 to 0.8 uA against 1.59 uA of
       swing current at -8 dBm. Eight untrimmed first-cut samples at tt span
       155 to 212 mV (16 mV sigma), and raising R_L by 1.7 gives 27 mV sigma
       and 51 mV worst against the zero DAC's 45 mV.
     - serious
     - The offset at the load stays at 10 mV sigma or less at the trimmed
       gain. Gain is raised on the detector side where possible, and the
       mirrors and sink get more area and a lower gm/I_D.
     - ``untrimmed`` (``zero_untrimmed``, 8 samples with their spread
       printed) and ``zero_level_mismatch``.
   * - R19
     - The swing search runs at z = 8 and the zero search has no RF, so the
       stored swing carries (8 - z) zero steps. At fast with z near 4 it reads
       126 mV for a true 99 mV, and the hold reads -1.07 dB at 27 C before any
       drift.
     - serious
     - The trim stores the swing S8 found at the final s (with z = 8) and V0
       at the final codes. The hold reads
       P = -8 dBm + 10 log10((vout - V0)/S8).
     - Trim test trim-1.3, whose synthetic zero level moves with z, and
       ``hold`` at fast.
   * - R20
     - V0 = I_z R_L, so the zero code must also cover the R_L span picked by
       the swing code. At ff with wcs passives R_L is trimmed to about 0.78 of
       mid, and 150 mV then needs 1.33 of the nominal zero current, beyond
       the 1.30 of code 15.
     - serious
     - The zero DAC covers the process spread times the R_L span plus three
       sigma of the R18 offset, about 0.6 to 1.5 of nominal with codes 1 to 14
       usable.
     - ``law`` and ``hold`` at the ff crossings with wcs passives, which trim
       without a rail (crossing runs), and the trim tests at both rails.
   * - R21
     - The first cut's divider is k = 0.254, simulated from the gate swing.
       With n = 1.15, x at -5 dBm and 0 C is 1.64 against the 1.5 of R4, worth
       about 0.5 dB of law error after the fit.
     - minor
     - k is 0.23 or less, with n taken from the detector's own operating
       point.
     - ``law`` at slow (``law_error``, deviation printed at each level).
   * - R22
     - If R_L grows while R_s stays at 20 kohm, the sink's lift falls from
       70 mV to about 48 mV and the reverse-conduction ratio of R2 rises to
       0.024 (0.04 with the forced code).
     - minor
     - R_s is kept near 0.47 R_L, so the lift stays at 70 mV.
     - ``forced`` at fast in the sign-off run, which prints the lift across
       R_s and the output cascode's V_DS at the forced zero level.
   * - R23
     - Lowering IC from 0.3 to 0.1 returns only about 0.2 dB, so the 1.7 dB
       loss from 27 to 85 C would stay near 1.5 dB and leave about 0.5 dB for
       zero drift, supply and mismatch. The first cut's detector-to-diode
       current ratio holds at 6.2 from 0 to 85 C, so barrier lowering does not
       explain the excess.
     - serious
     - The cause of the drift beyond 1/T must be found, and a loss at tt still
       above 1.0 dB compensated (for example a bias that rises faster than
       PTAT, or a load whose ratio to R_p rises with temperature).
     - ``hold`` (``gain_hold``) at fast and ``gain_hold_mismatch`` at 85 C.
   * - R24
     - The power read back with the stored V0 and S8 is wrong at the ends of
       the range. At fast a zero drift of +11.7 mV cancels part of a real
       -1.79 dB swing loss at -8 dBm, and -20 dBm then reads +3.96 dB off
       (-2.56 dB at slow).
     - serious
     - The swing's law comes from an rppd load over an rhigh R_p (R33), and
       the zero's from a zero DAC bias of 92% reference and 8% PTAT current,
       aimed at the -20 dBm window (+2.1 mV at 85 C, -1.3 mV at 0 C, design
       notes section 8.3). Read with the stored zero, -14 to -5 dBm holds
       within 0.96 dB at the corners; with the zero read at the corner,
       -20 to -5 dBm within 1.24 dB. At fast transistors, 85 C and 1.08 V
       the stored zero reads -14 dBm 2.21 to 3.35 dB low (crossings), which
       stays pending.
     - ``law`` at every corner (``readback_stored``, ``readback_corner_zero``),
       ``hold`` with ``hold_14_db``, ``swing_loss_db`` and ``zero_drift_mv``
       (``gain_hold_14_mismatch``), and ``make crossings``.
   * - R25
     - One reading at -20 dBm carries about 0.6 dB of noise: 1 dB of power is
       1.5 times the rms output noise from 1 kHz to 10 MHz at tt and 0.96 times
       at fast. The two 5 kohm gate resistors lead the noise.
     - serious
     - R_b is 1 kohm, below the pair's own shot noise, and vgb carries 1 pF so
       that the carrier leaking through R_b stays off the vgb diode (R32).
       The divider k rose to about 0.26 as the tap's capacitance fell.
     - ``noise`` at every corner (``noise_ratio``, 1.5 min) and at tt
       (``noise_ratio_stretch``, 2.5 min, stretch).
   * - R26
     - An 80 mV supply droop in 20 ns under -8 dBm moves the output by 50 mV
       and the swing by 0.23 dB per 100 mV. The detector's drain follows the
       supply, and the replica's share reaches fold through the sink's
       slow gate node while the detector's arrives at once.
     - serious
     - Detector and replica drains are cascoded from a bias stack of their
       own, so their currents no longer follow the supply and the mirrors'
       diode nodes lose the pair's drain capacitance. The remaining common
       edges were cut at their sources: narrow cascodes, a sink of half the
       gate area, a supply-independent cascode bias for the PTAT cell, a
       zero DAC gate held to vdd and longer PMOS mirrors.
     - ``droop`` at every corner (``droop_excursion``, 10 mV max, and
       ``droop_swing_shift``, 0.1 dB per 100 mV).
   * - R27
     - The supply current reaches 180 uA at fast, where every PTAT copy is
       1.9 times its typical current.
     - minor
     - The buffer's tail (a reference copy) fell from 38 to 22.5 uA and the
       detector cascode stack from 2 to 1 uA; the copies that must follow
       PTAT are listed in design notes section 8.6. The supply reads 100.2,
       75.2 and 156.8 uA at tt, slow and fast.
     - ``supply`` at every corner (``supply_current_corners``, 160 uA).
   * - R28
     - The tap puts 549 to 635 fF across the 50 ohm line (13.3 dB return
       loss, 0.22 dB insertion loss).
     - serious
     - C_c is 300 fF against an arm of about 0.85 pF (a 160 um2 detector gate,
       a 300 fF MIM shunt, the PA-output capacitor and 42 fF of drawn
       wiring), so the tap sees about 230 fF.
     - ``input`` at every corner (``input_capacitance``, 260 fF max).
   * - R29
     - The follow row reads the zero crossing of a follower error that runs
       from +6.1 mV at the zero level to -3.0 mV at -5 dBm, so it shows no
       lost headroom.
     - minor
     - The row stays and the buffer's compression is read as a ratio of
       incremental gains. The input pair and mirror were shortened for phase
       margin, with two more fingers on the output side to centre the error
       at the slow corner's top level.
     - ``law`` at every corner (``buffer_compression``, 0.98 min) and at slow
       (``buffer_follow``).
   * - R30
     - The rise time at slow kept 3.8 ns of margin, with the fold and load
       wiring between the blocks not yet drawn.
     - minor
     - The cascodes take the pair's drain capacitance off the mirror diodes,
       the redrawn fold carries 4 fF, and R_L fell with the larger swing.
       The rise time reads 27.9/29.5/27.6 ns, 12.5 ns inside the 42 ns
       margin at slow. The wiring between blocks is judged once they are
       drawn.
     - ``rise`` at every corner (``rise_time``, ``rise_time_stretch``,
       ``rise_time_margin``).
   * - R31
     - The gain hold at ff, 85 C and 1.08 V reads -1.90 dB, and no bench
       visits that crossing.
     - serious
     - The drain cascodes remove the barrier-lowering share, and the rppd
       load the largest part of the swing's loss. The hold reads -1.42 dB
       at fast and 1.08 V (-1.38 dB at ff, wcs, 1.08 V in the crossings),
       0.02 dB outside the 1.4 dB stretch.
     - ``hold`` at fast and 1.08 V (``gain_hold_low_supply``, and
       ``gain_hold_low_supply_margin`` as a stretch row).
   * - R32
     - Shot noise of the pair caps the noise ratio near 2.8 at 11 uA a side.
       A small R_b lowers its own noise but lets the carrier onto vgb, where
       the vgb diode rectifies it.
     - serious
     - The noise row is 1.5 at every corner and 2.5 at tt as a stretch. R_b
       of 1 kohm with 1 pF on vgb holds the -5 dBm carrier on vgb to about
       2.6 mV.
     - ``noise`` at every corner, and ``law`` at every corner for the
       compression at -5 dBm.
   * - R33
     - R_L and R_p are both rhigh, so no resistor lever exists for the swing's
       temperature law, and current rising faster than PTAT costs 20 to
       36 uA at fast.
     - serious
     - The lever was first the load's material, R_L and R_s on rppd
       (+170 ppm/K) against R_p's rhigh (-2300 ppm/K), and is now an NMOS
       temperature segment in the rhigh load (R37). The swing with the zero read at the corner moves
       -0.88 dB at tt and 85 C and -1.04 dB at fast, against -1.62 dB
       before; the rest is published as -0.0152 dB/K (hot) and
       -0.0159 dB/K (cold) and carried by the model. No current rises
       faster than PTAT.
     - ``hold`` (``swing_loss_db``) at the corners and in the mismatch run,
       and ``supply`` at every corner.
   * - R34
     - With a 0.5 dB swing loss and -2 mV of zero drift at 85 C, -20 dBm reads
       -2.41 dB, and the eight mismatch samples already spread 3.5 mV of the
       window.
     - serious
     - Read-back rows from -14 to -5 dBm with the stored trim and from -20 to
       -5 dBm with the zero read at the corner. The zero drift is aimed
       inside the -20 dBm window (-1.2 to +4.9 mV at 85 C, -3.0 to +3.0 mV
       at 0 C with the new swing law): the mismatch samples drift +0.7 to
       +2.9 mV and -1.8 to -0.7 mV.
     - ``law`` (``readback_stored``, ``readback_corner_zero``) and ``hold``
       (``gain_hold_14_mismatch``).
   * - R35
     - A droop deck with no carrier sees nothing of a dip in the bias current,
       which cancels at fold with no RF but moves the detected current; an
       averaging switch stuck in the fast mode passes every row but noise.
     - serious
     - The droop deck runs under a -8 dBm carrier, averaged over one carrier
       period, with a 300 ns hold and the steady shift from settled readings.
       The averaging mode has a row on its own time constant, the 10 to 90%
       rise of a no-RF zero-code step (2.2 us within 30%), which a stuck
       fast-mode switch fails; the mode's planted fault, the fast-path
       switch on the wrong phase, reads 0.20 to 0.37 us there.
     - ``droop`` at every corner; ``avg`` (``avg_time_constant``,
       ``avg_zero_agreement``) and ``noise`` (``avg_noise_ratio``) at
       every corner; fault ``avg_switch_phase``.
   * - R36
     - Adding the PA-output capacitors after the line tap was closed would
       redraw the core a second time and move the line tap's k by 3.8%; a
       five-transistor follower's absolute gain of 0.95 to 0.97 cannot be
       held to 0.98.
     - minor
     - The core carries both taps' capacitors and was drawn once for them.
       Compression is judged as a ratio, and the phase margin row is 63 deg.
       The averaging mode adds a cell of its own and no core change, and
       its RF-driven records (agreement at -5 dBm, switching under a
       carrier, overload at the PA-output tap) are ``make records``,
       outside CI.
     - ``pa`` and ``input`` at every corner (PA-output rows),
       ``buffer_compression`` and ``buffer_phase_margin``; the averaging-mode
       records.
   * - R37
     - R_L, R_s and the swing DAC's segments (kited_sdac) and the averaging
       filter's R_f (kited_avg) are rppd, 18 instances outside the
       specification's sg13_lv MOS, rhigh and cap_cmim. Swapped for rhigh
       of the same values, the fast corner's part trimmed at 1.2 V and
       27 C reads -8 dBm 2.45 dB low at 1.32 V and 85 C, and an rhigh R_f
       puts the averaging time constant outside 30% at both corners.
     - serious
     - Every resistor is rhigh. An NMOS in triode at the grounded end of
       the load (a quarter of R_L at 27 C, gate from a PTAT-fed diode
       stack) rises with temperature as rhigh falls, so the swing moves
       -1.01 dB at the fast corner against -1.58 dB for the plain swap. A
       bias share rising faster than PTAT was tried and gave 0.11 dB
       there, since the detected current grows only as the 0.27th power
       of the bias at ff and 85 C. The zero DAC returns to 10% PTAT
       current. R_f is an NMOS in triode whose gate sits one diode drop
       (0.2 uA from the reference) above the buffer output, so the time
       constant reads 2.05 to 2.46 us.
     - tests/devices.test on every cell and the extracted core; ``hold``,
       ``law``, ``avg`` and ``supply`` at every corner and in the mismatch
       run; ``make crossings``.
