*=======================================================================
* kited_zdac.spice  Zero-input level current DAC
*=======================================================================
.subckt kited_zdac vdd vss vbz z3 z2 z1 z0 en_n out

*-----------------------------------------------------------------------
* Supply switch
*-----------------------------------------------------------------------
XMsw   vsz   en_n  vdd   vdd   sg13_lv_pmos w=1u   l=0.13u   $ 5 uA at a few mV; minimum length cuts leakage when off

*-----------------------------------------------------------------------
* Code inverters
*-----------------------------------------------------------------------
* A high code bit must turn its PMOS switch on, so each switch gate
* takes the inverted pin.
XPi3   zn3   z3    vdd   vdd   sg13_lv_pmos w=0.3u l=0.13u   $ static inverter, minimum size for leakage
XNi3   zn3   z3    vss   vss   sg13_lv_nmos w=0.3u l=0.13u   $ static inverter
XPi2   zn2   z2    vdd   vdd   sg13_lv_pmos w=0.3u l=0.13u   $ static inverter
XNi2   zn2   z2    vss   vss   sg13_lv_nmos w=0.3u l=0.13u   $ static inverter
XPi1   zn1   z1    vdd   vdd   sg13_lv_pmos w=0.3u l=0.13u   $ static inverter
XNi1   zn1   z1    vss   vss   sg13_lv_nmos w=0.3u l=0.13u   $ static inverter
XPi0   zn0   z0    vdd   vdd   sg13_lv_pmos w=0.3u l=0.13u   $ static inverter
XNi0   zn0   z0    vss   vss   sg13_lv_nmos w=0.3u l=0.13u   $ static inverter

*-----------------------------------------------------------------------
* Base current
*-----------------------------------------------------------------------
* Always on while enabled. The fold node carries a further 0.3 to 0.6 uA
* of mirror error, so z = 0 gives about 0.3 of the level at mid code.
XPb    out   vbz   vsz   vdd   sg13_lv_pmos w=0.6u  l=3.9u   $ base 0.3 uA, one unit, trims at z = 9 at tt

*-----------------------------------------------------------------------
* Binary units
*-----------------------------------------------------------------------
* LSB unit 0.3 uA, so codes 0 to 15 span about 0.3 to 1.7 of mid code.
XPu0   c0    vbz   vsz   vdd   sg13_lv_pmos w=0.6u  l=3.9u       $ LSB unit, long for matching
XPu1   c1    vbz   vsz   vdd   sg13_lv_pmos w=0.6u  l=3.9u m=2   $ bit 1, two units
XPu2   c2    vbz   vsz   vdd   sg13_lv_pmos w=0.6u  l=3.9u m=4   $ bit 2, four units
XPu3   c3    vbz   vsz   vdd   sg13_lv_pmos w=0.6u  l=3.9u m=8   $ bit 3, eight units

*-----------------------------------------------------------------------
* Bit switches
*-----------------------------------------------------------------------
XPs0   out   zn0   c0    vdd   sg13_lv_pmos w=0.5u l=0.13u   $ drop negligible at 0.32 uA
XPs1   out   zn1   c1    vdd   sg13_lv_pmos w=0.5u l=0.13u   $ bit 1 switch
XPs2   out   zn2   c2    vdd   sg13_lv_pmos w=0.5u l=0.13u   $ bit 2 switch
XPs3   out   zn3   c3    vdd   sg13_lv_pmos w=0.5u l=0.13u   $ bit 3 switch
* The unit gates hold vbz to vdd, but the bias cell's drains hold it
* to vss, so a supply edge would leave vbz behind and step every unit's
* current into fold. The MIM makes vbz follow the supply.
XCbz   vbz   vdd   cap_cmim    w=18u  l=18u                  $ 0.49 pF
Cw_out out   vss   10f                                       $ estimated wire load
Cw_vbz vbz   vss   10f                                       $ estimated wire load

.ends kited_zdac
