*=======================================================================
* kited_sdac.spice  Series resistor and switched load
*=======================================================================
.subckt kited_sdac vdd vss s3 s2 s1 s0 fold load vbt

* The load is rhigh (-2300 ppm/K) down to an NMOS segment in triode at
* its grounded end, which holds a quarter of R_L at 27 C. The segment's
* resistance rises about 30% from 27 to 85 C with the fall of mobility,
* so R_L stays within 2.5% of its 27 C value from 0 to 85 C (rhigh alone
* falls 13%), while the detector's weak-inversion law loses its swing
* as 1/T.

*-----------------------------------------------------------------------
* Series resistor
*-----------------------------------------------------------------------
* Lifts the sink's output cascode about 0.75 of the zero level above
* the load node at mid code, so that it keeps its drain voltage two zero
* steps below the trim at the fast corner, where R_s falls to 0.65 of
* its value and R_L does not. More lift would push fold toward vsw at
* the slow corner, where the detector's PMOS copy then loses swing as
* the supply droops.
XRs    fold  load  vss   rhigh w=1u    l=25.3u               $ R_s 37.6 kohm, 0.76 R_L at mid code

*-----------------------------------------------------------------------
* Fixed part of the load
*-----------------------------------------------------------------------
XR0    load  t0    vss   rhigh w=1u    l=11.66u              $ R_0 17.4 kohm; with the segment, swing 0.62 of mid code

*-----------------------------------------------------------------------
* Switched segments
*-----------------------------------------------------------------------
* A segment is in circuit while its bit is high, so R_L rises with s.
* Segments are built from one unit (R_u 2.45 kohm) for matching.
XR3a   t0    t1a   vss   rhigh w=2u    l=3.346u              $ bit 3 segment, unit
XR3b   t1a   t1b   vss   rhigh w=2u    l=3.346u              $ unit
XR3c   t1b   t1c   vss   rhigh w=2u    l=3.346u              $ unit
XR3d   t1c   t1d   vss   rhigh w=2u    l=3.346u              $ unit
XR3e   t1d   t1e   vss   rhigh w=2u    l=3.346u              $ unit
XR3f   t1e   t1f   vss   rhigh w=2u    l=3.346u              $ unit
XR3g   t1f   t1g   vss   rhigh w=2u    l=3.346u              $ unit
XR3h   t1g   t1    vss   rhigh w=2u    l=3.346u              $ unit
XR2a   t1    t2a   vss   rhigh w=2u    l=3.346u              $ bit 2 segment, unit
XR2b   t2a   t2b   vss   rhigh w=2u    l=3.346u              $ unit
XR2c   t2b   t2c   vss   rhigh w=2u    l=3.346u              $ unit
XR2d   t2c   t2    vss   rhigh w=2u    l=3.346u              $ unit
XR1a   t2    t3a   vss   rhigh w=2u    l=3.346u              $ bit 1 segment, unit
XR1b   t3a   t3    vss   rhigh w=2u    l=3.346u              $ unit
XR0a   t3    tb    vss   rhigh w=2u    l=3.346u              $ bit 0 segment, unit at the grounded end

*-----------------------------------------------------------------------
* Segment switches
*-----------------------------------------------------------------------
* Each switch shorts its segment while the bit is low, and stays under
* a tenth of R_u with the gate at vdd.
XNs3   t0    sn3   t1    vss   sg13_lv_nmos w=4u l=0.13u     $ about 180 ohm near ground
XNs2   t1    sn2   t2    vss   sg13_lv_nmos w=4u l=0.13u     $ about 180 ohm
XNs1   t2    sn1   t3    vss   sg13_lv_nmos w=4u l=0.13u     $ about 180 ohm
XNs0   t3    sn0   tb    vss   sg13_lv_nmos w=4u l=0.13u     $ about 180 ohm

*-----------------------------------------------------------------------
* Temperature segment
*-----------------------------------------------------------------------
* Its gate bias comes from a diode stack fed with PTAT current, so it
* does not follow the supply. At most 0.12 V lies across it, against
* about 0.45 V of overdrive. The gate is kept small, because its charge
* couples tb into vbt and slows the load node.
XMT    tb    vbt   vss   vss   sg13_lv_nmos w=2u l=4.75u     $ 12.7 kohm at 27 C, 16.5 kohm at 85 C

*-----------------------------------------------------------------------
* Code inverters
*-----------------------------------------------------------------------
XPi3   sn3   s3    vdd   vdd   sg13_lv_pmos w=0.6u l=0.13u   $ drives 4 um of switch gate
XNi3   sn3   s3    vss   vss   sg13_lv_nmos w=0.3u l=0.13u   $ static inverter, minimum size for leakage
XPi2   sn2   s2    vdd   vdd   sg13_lv_pmos w=0.6u l=0.13u   $ static inverter
XNi2   sn2   s2    vss   vss   sg13_lv_nmos w=0.3u l=0.13u   $ static inverter
XPi1   sn1   s1    vdd   vdd   sg13_lv_pmos w=0.6u l=0.13u   $ static inverter
XNi1   sn1   s1    vss   vss   sg13_lv_nmos w=0.3u l=0.13u   $ static inverter
XPi0   sn0   s0    vdd   vdd   sg13_lv_pmos w=0.6u l=0.13u   $ static inverter
XNi0   sn0   s0    vss   vss   sg13_lv_nmos w=0.3u l=0.13u   $ static inverter
Cw_ld  load  vss   15f                                       $ estimated wire load

.ends kited_sdac
