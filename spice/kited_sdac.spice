*=======================================================================
* kited_sdac.spice  Series resistor and switched load
*=======================================================================
.subckt kited_sdac vdd vss s3 s2 s1 s0 fold load

*-----------------------------------------------------------------------
* Series resistor
*-----------------------------------------------------------------------
* R_s lifts the sink's output cascode above the load node by 0.6 of the
* zero level at every code, so it is switched with R_L. The swing trim
* spans R_L by 2.4 across the corners, and a fixed R_s would either
* starve the cascode at the fast corner or push fold into the PMOS
* copy's drop at the slow one. Its value reaches no output, so its
* switches need not be linear.
XRs0   fold  u0    vss   rhigh w=1u    l=12.9u               $ R_s0 18.4 kohm, 0.6 R_0
XRs3a  u0    u1a   vss   rhigh w=1u    l=2.3u                $ bit 3 segment, unit of 3.4 kohm
XRs3b  u1a   u1b   vss   rhigh w=1u    l=2.3u                $ unit
XRs3c  u1b   u1c   vss   rhigh w=1u    l=2.3u                $ unit
XRs3d  u1c   u1d   vss   rhigh w=1u    l=2.3u                $ unit
XRs3e  u1d   u1e   vss   rhigh w=1u    l=2.3u                $ unit
XRs3f  u1e   u1f   vss   rhigh w=1u    l=2.3u                $ unit
XRs3g  u1f   u1g   vss   rhigh w=1u    l=2.3u                $ unit
XRs3h  u1g   u1    vss   rhigh w=1u    l=2.3u                $ unit
XRs2a  u1    u2a   vss   rhigh w=1u    l=2.3u                $ bit 2 segment, unit
XRs2b  u2a   u2b   vss   rhigh w=1u    l=2.3u                $ unit
XRs2c  u2b   u2c   vss   rhigh w=1u    l=2.3u                $ unit
XRs2d  u2c   u2    vss   rhigh w=1u    l=2.3u                $ unit
XRs1a  u2    u3a   vss   rhigh w=1u    l=2.3u                $ bit 1 segment, unit
XRs1b  u3a   u3    vss   rhigh w=1u    l=2.3u                $ unit
XRs0a  u3    load  vss   rhigh w=1u    l=2.3u                $ bit 0 segment, unit

XMu3   u0    sn3   u1    vss   sg13_lv_nmos w=2u l=0.13u     $ under 1 kohm with 0.4 V of gate drive
XMu2   u1    sn2   u2    vss   sg13_lv_nmos w=2u l=0.13u     $ R_s switch
XMu1   u2    sn1   u3    vss   sg13_lv_nmos w=2u l=0.13u     $ R_s switch
XMu0   u3    sn0   load  vss   sg13_lv_nmos w=2u l=0.13u     $ R_s switch

*-----------------------------------------------------------------------
* Fixed part of the load
*-----------------------------------------------------------------------
XR0    load  t0    vss   rhigh w=1u    l=21.5u               $ R_0 30.6 kohm, tt trims near s = 5

*-----------------------------------------------------------------------
* Switched segments
*-----------------------------------------------------------------------
* A segment is in circuit while its bit is high, so R_L rises with s.
* Segments are built from one unit (R_u 5.7 kohm) for matching. R_L
* spans 0.52 to 1.97 of its typical trimmed value, because the swing at
* s = 8 runs from 0.57 (fast) to 1.3 (slow) of typical.
XR3a   t0    t1a   vss   rhigh w=1u    l=3.91u               $ bit 3 segment, unit
XR3b   t1a   t1b   vss   rhigh w=1u    l=3.91u               $ unit
XR3c   t1b   t1c   vss   rhigh w=1u    l=3.91u               $ unit
XR3d   t1c   t1d   vss   rhigh w=1u    l=3.91u               $ unit
XR3e   t1d   t1e   vss   rhigh w=1u    l=3.91u               $ unit
XR3f   t1e   t1f   vss   rhigh w=1u    l=3.91u               $ unit
XR3g   t1f   t1g   vss   rhigh w=1u    l=3.91u               $ unit
XR3h   t1g   t1    vss   rhigh w=1u    l=3.91u               $ unit
XR2a   t1    t2a   vss   rhigh w=1u    l=3.91u               $ bit 2 segment, unit
XR2b   t2a   t2b   vss   rhigh w=1u    l=3.91u               $ unit
XR2c   t2b   t2c   vss   rhigh w=1u    l=3.91u               $ unit
XR2d   t2c   t2    vss   rhigh w=1u    l=3.91u               $ unit
XR1a   t2    t3a   vss   rhigh w=1u    l=3.91u               $ bit 1 segment, unit
XR1b   t3a   t3    vss   rhigh w=1u    l=3.91u               $ unit
XR0a   t3    vss   vss   rhigh w=1u    l=3.91u               $ bit 0 segment, unit at the grounded end

*-----------------------------------------------------------------------
* Segment switches
*-----------------------------------------------------------------------
* Each switch shorts its segment while the bit is low, and stays under
* a twentieth of R_u with the gate at vdd.
XNs3   t0    sn3   t1    vss   sg13_lv_nmos w=4u l=0.13u     $ about 180 ohm near ground
XNs2   t1    sn2   t2    vss   sg13_lv_nmos w=4u l=0.13u     $ about 180 ohm
XNs1   t2    sn1   t3    vss   sg13_lv_nmos w=4u l=0.13u     $ about 180 ohm
XNs0   t3    sn0   vss   vss   sg13_lv_nmos w=4u l=0.13u     $ about 180 ohm

*-----------------------------------------------------------------------
* Code inverters
*-----------------------------------------------------------------------
XPi3   sn3   s3    vdd   vdd   sg13_lv_pmos w=0.6u l=0.13u   $ drives 6 um of switch gate
XNi3   sn3   s3    vss   vss   sg13_lv_nmos w=0.3u l=0.13u   $ static inverter, minimum size for leakage
XPi2   sn2   s2    vdd   vdd   sg13_lv_pmos w=0.6u l=0.13u   $ static inverter
XNi2   sn2   s2    vss   vss   sg13_lv_nmos w=0.3u l=0.13u   $ static inverter
XPi1   sn1   s1    vdd   vdd   sg13_lv_pmos w=0.6u l=0.13u   $ static inverter
XNi1   sn1   s1    vss   vss   sg13_lv_nmos w=0.3u l=0.13u   $ static inverter
XPi0   sn0   s0    vdd   vdd   sg13_lv_pmos w=0.6u l=0.13u   $ static inverter
XNi0   sn0   s0    vss   vss   sg13_lv_nmos w=0.3u l=0.13u   $ static inverter
Cw_ld  load  vss   15f                                       $ estimated wire load
Cw_fd  u0    vss   10f                                       $ estimated wire load of the series string

.ends kited_sdac
