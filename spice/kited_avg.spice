*=======================================================================
* kited_avg.spice  Averaging filter ahead of the buffer
*=======================================================================
* With avg low the buffer input follows the load node through one
* switch. With avg high it is taken from an RC low-pass of the load node
* instead, with a time constant of about 1 us, so the noise band falls
* from about 6.6 MHz to 250 kHz.
*
* The filter is cut from the load node at both of its ends in the fast
* mode, so the load node carries only two switch drains there and keeps
* its rise time. Meanwhile R_f and C_f follow the buffer output, which
* holds C_f at the reading and gives every node a DC path in both
* modes, so the switch to averaging starts from the present level.
* C_f's charging current flows out of the buffer, whose closed-loop
* output resistance is about 3.5 kohm, so the precharge path carries a
* further 1.35 Mohm, which holds the fast-mode output's tail after a step
* to about 0.2% of the step. R_f is rppd (234 to 286 ohm/sq, +170 ppm/K) and C_f a
* MIM (+-10%), so the time constant holds within about 20% of typical
* at every corner; rhigh's spread (1020 to 1700 ohm/sq, -2300 ppm/K)
* would leave it outside 30% at both.
*
* No DC current flows in R_f, because the buffer input is a gate, so the
* settled output is the same in both modes and one trim serves both.

.subckt kited_avg vdd vss avg load pre out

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
* at -20 dBm. R_f is 0.5 um wide rppd, about 500 um long.
XNi    load  avb   rin   vss   sg13_lv_nmos w=0.5u l=0.13u   $ filter input switch, 4 kohm in series with R_f
XNp    pre   avn   pch   vss   sg13_lv_nmos w=0.5u l=0.13u   $ precharge from the buffer output in the fast mode
XRp    pch   rin   vss   rhigh w=0.5u  l=500u                $ R_pre 1.35 Mohm; spread and drift only move the 5 us precharge
XRf    rin   flt   vss   rppd  w=0.5u  l=520u                $ R_f, about 270 kohm
XCf    flt   vss   cap_cmim    w=44.7u l=44.7u               $ C_f 3.0 pF
XNo    flt   avb   out   vss   sg13_lv_nmos w=0.5u l=0.13u   $ filter output switch, on while avg is high

*-----------------------------------------------------------------------
* Wire loads
*-----------------------------------------------------------------------
Cw_out out   vss   5f                                        $ estimated wire load, to the buffer input
Cw_flt flt   vss   5f                                        $ estimated wire load

.ends kited_avg
