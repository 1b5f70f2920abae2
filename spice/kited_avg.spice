*=======================================================================
* kited_avg.spice  Averaging filter ahead of the buffer
*=======================================================================
* With avg low the buffer input follows the load node through one
* switch. With avg high it is taken from a low-pass of the load node
* instead, with a time constant of about 1 us, so the noise band falls
* from about 6.6 MHz to 250 kHz.
*
* The filter is cut from the load node at both of its ends in the fast
* mode, so the load node carries only two switch drains there and keeps
* its rise time. Meanwhile the filter follows the buffer output, which
* holds C_f at the reading and gives every node a DC path in both
* modes, so the switch to averaging starts from the present level.
* C_f's charging current flows out of the buffer, whose closed-loop
* output resistance is about 3.5 kohm, so the precharge path carries a
* further 1.35 Mohm, which holds the fast-mode output's tail after a step
* to about 0.2% of the step.
*
* The filter's resistor is an NMOS in triode whose gate sits one diode
* drop above the buffer output, which follows the filter within a
* buffer offset. The diode carries a copy of the reference, so the
* resistor's conductance follows sqrt(mu I_ref), and with the MIM's 10%
* the time constant spreads about 10% either way over the corners. An
* rhigh resistor spreads from 1020 to 1700 ohm/sq and falls 13% at 85 C,
* which would leave it outside 30% at both corners. The diode's 0.2 uA
* flows into the buffer output in both modes. Taken from the load node
* instead, its gate charge slowed the load node by 3.5 ns.
*
* No DC current flows in the filter resistor, because the buffer input
* is a gate, so the settled output is the same in both modes and one
* trim serves both.

.subckt kited_avg vdd vss avg iref en_n load pre out

*-----------------------------------------------------------------------
* Mode inverters
*-----------------------------------------------------------------------
* The pin drives one small inverter, and the switches take its two
* phases from the cell, as the code switches of the DACs do.
XPi1   avn   avg   vdd   vdd   sg13_lv_pmos w=0.3u l=0.13u   $ static inverter, minimum size for leakage
XNi1   avn   avg   vss   vss   sg13_lv_nmos w=0.3u l=0.13u   $ static inverter
XPi2   avb   avn   vdd   vdd   sg13_lv_pmos w=0.3u l=0.13u   $ second phase, in phase with the pin
XNi2   avb   avn   vss   vss   sg13_lv_nmos w=0.3u l=0.13u   $ static inverter

*-----------------------------------------------------------------------
* Fast path
*-----------------------------------------------------------------------
* The load node lies between 0.1 and 0.45 V, so an NMOS switch gets full
* gate drive. 2 kohm at most against the buffer's 0.1 pF input adds
* 0.2 ns to the load node's 13 ns. Held off, its gate sits at least
* 0.1 V below its source, so its leakage never bypasses R_f.
XNf    load  avn   out   vss   sg13_lv_nmos w=2u l=0.13u     $ fast-mode switch, on while avg is low

*-----------------------------------------------------------------------
* Low-pass
*-----------------------------------------------------------------------
* tau = (R_L + R_f) C_f with R_L about 50 kohm at mid code. The balance
* of R_f and C_f is set by area: 3 pF of MIM is 2000 um2, and its kT/C
* noise of 37 uV rms is a tenth of the noise that the 4.5 ratio allows
* at -20 dBm.
XNi    load  avb   rin   vss   sg13_lv_nmos w=0.5u l=0.13u   $ filter input switch, 4 kohm in series with R_f
XNp    pre   avn   pch   vss   sg13_lv_nmos w=0.5u l=0.13u   $ precharge from the buffer output in the fast mode
XRp    pch   rin   vss   rhigh w=0.5u  l=500u                $ R_pre 1.35 Mohm; spread and drift only move the 5 us precharge
XMf    rin   gf    flt   vss   sg13_lv_nmos w=0.2u l=5.3u    $ R_f, about 270 kohm at 0.25 V of overdrive
XCf    flt   vss   cap_cmim    w=44.7u l=44.7u               $ C_f 3.0 pF
XNo    flt   avb   out   vss   sg13_lv_nmos w=0.5u l=0.13u   $ filter output switch, on while avg is high

*-----------------------------------------------------------------------
* Filter resistor gate
*-----------------------------------------------------------------------
* The diode's source follows the level, so the resistor's overdrive
* does not. The diode is 2.3 times longer than the resistor, which sets
* their conductance ratio, and both are narrow to keep their gate charge
* small.
XMb    gb    iref  vdd   vdd   sg13_lv_pmos w=0.8u l=4u      $ 0.2 uA, 0.4 of a reference unit
XSb    gf    en_n  gb    vdd   sg13_lv_pmos w=0.3u l=0.13u   $ series cut
XMd    gf    gf    pre   vss   sg13_lv_nmos w=0.2u l=12.2u   $ gate diode, 0.25 V of overdrive at 0.2 uA

*-----------------------------------------------------------------------
* Wire loads
*-----------------------------------------------------------------------
Cw_out out   vss   5f                                        $ estimated wire load, to the buffer input
Cw_flt flt   vss   5f                                        $ estimated wire load
Cw_gf  gf    vss   5f                                        $ estimated wire load

.ends kited_avg
