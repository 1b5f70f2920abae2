*=======================================================================
* kited_sdac.spice  Series resistor and switched load
*=======================================================================
.subckt kited_sdac vdd vss s3 s2 s1 s0 fold load

* Every resistor here is p+ poly (rppd, +170 ppm/K), while the PTAT
* cell's R_p is rhigh (-2300 ppm/K). The detector current follows
* 1/R_p, so R_L/R_p rises 15% from 27 to 85 C and holds 0.6 dB of the
* swing that the detector's own weak-inversion law loses as 1/T. R_s is
* rppd as well, so its lift stays 0.65 of the load level at every corner.

*-----------------------------------------------------------------------
* Series resistor
*-----------------------------------------------------------------------
* Lifts the sink's output cascode about 0.65 of the zero level above
* the load node at mid code, so that it keeps its drain voltage two zero
* steps below the trim at the fast corner. More lift would push fold
* toward vsw at the slow corner, where the detector's PMOS copy then
* loses swing as the supply droops.
XRs    fold  load  vss   rppd  w=1u    l=121.8u              $ R_s 31.3 kohm, 0.65 R_L at mid code

*-----------------------------------------------------------------------
* Fixed part of the load
*-----------------------------------------------------------------------
XR0    load  t0    vss   rppd  w=1u    l=115.5u              $ R_0 29.7 kohm, swing 0.62 of mid code

*-----------------------------------------------------------------------
* Switched segments
*-----------------------------------------------------------------------
* A segment is in circuit while its bit is high, so R_L rises with s.
* Segments are built from one unit (R_u 2.45 kohm) for matching.
XR3a   t0    t1a   vss   rppd  w=1u    l=9.27u               $ bit 3 segment, unit
XR3b   t1a   t1b   vss   rppd  w=1u    l=9.27u               $ unit
XR3c   t1b   t1c   vss   rppd  w=1u    l=9.27u               $ unit
XR3d   t1c   t1d   vss   rppd  w=1u    l=9.27u               $ unit
XR3e   t1d   t1e   vss   rppd  w=1u    l=9.27u               $ unit
XR3f   t1e   t1f   vss   rppd  w=1u    l=9.27u               $ unit
XR3g   t1f   t1g   vss   rppd  w=1u    l=9.27u               $ unit
XR3h   t1g   t1    vss   rppd  w=1u    l=9.27u               $ unit
XR2a   t1    t2a   vss   rppd  w=1u    l=9.27u               $ bit 2 segment, unit
XR2b   t2a   t2b   vss   rppd  w=1u    l=9.27u               $ unit
XR2c   t2b   t2c   vss   rppd  w=1u    l=9.27u               $ unit
XR2d   t2c   t2    vss   rppd  w=1u    l=9.27u               $ unit
XR1a   t2    t3a   vss   rppd  w=1u    l=9.27u               $ bit 1 segment, unit
XR1b   t3a   t3    vss   rppd  w=1u    l=9.27u               $ unit
XR0a   t3    vss   vss   rppd  w=1u    l=9.27u               $ bit 0 segment, unit at the grounded end

*-----------------------------------------------------------------------
* Segment switches
*-----------------------------------------------------------------------
* Each switch shorts its segment while the bit is low, and stays under
* a tenth of R_u with the gate at vdd.
XNs3   t0    sn3   t1    vss   sg13_lv_nmos w=4u l=0.13u     $ about 180 ohm near ground
XNs2   t1    sn2   t2    vss   sg13_lv_nmos w=4u l=0.13u     $ about 180 ohm
XNs1   t2    sn1   t3    vss   sg13_lv_nmos w=4u l=0.13u     $ about 180 ohm
XNs0   t3    sn0   vss   vss   sg13_lv_nmos w=4u l=0.13u     $ about 180 ohm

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
