*=======================================================================
* kited_core.spice  Detector, replica and subtraction mirrors
*=======================================================================
.subckt kited_core vdd vss rf vgb en en_n fold

*-----------------------------------------------------------------------
* Supply switch
*-----------------------------------------------------------------------
* One switch feeds every PMOS of the cell, so its drop is common to
* detector and replica sides and cancels in the subtraction.
XMsw   vsw   en_n  vdd   vdd   sg13_lv_pmos w=4u   l=0.13u  $ 36 uA at 20 mV drop; minimum length cuts leakage when off

*-----------------------------------------------------------------------
* Detector gate network
*-----------------------------------------------------------------------
XCcd   rf    gd    cap_cmim    w=7.3u  l=7.3u                $ C_c 80 fF; the gate adds about 180 fF, so k is about 0.25
XCsd   gd    vss   cap_cmim    w=6.3u  l=6.3u                $ C_sh 60 fF
XRbd   gd    vgb   vss   rhigh w=0.5u  l=15.4u                $ R_b 50 kohm, gate network 12 ns
Cw_gd  gd    vss   5f                                        $ estimated wire load

*-----------------------------------------------------------------------
* Replica gate network
*-----------------------------------------------------------------------
* Same parts as the detector side; the coupling capacitor goes to vss
* so the replica sees the same gate impedance without the carrier.
XCcr   vss   gr    cap_cmim    w=7.3u  l=7.3u                $ matches C_c
XCsr   gr    vss   cap_cmim    w=6.3u  l=6.3u                $ matches C_sh
XRbr   gr    vgb   vss   rhigh w=0.5u  l=15.4u                $ matches R_b
Cw_gr  gr    vss   5f                                        $ estimated wire load

*-----------------------------------------------------------------------
* vgb decoupling
*-----------------------------------------------------------------------
* Carrier leaking back through the detector's R_b must not reach the
* replica gate, so vgb is held by a large MIM inside the cell.
XCvgb  vgb   vss   cap_cmim    w=26u   l=26u                 $ 1 pF, carrier leak on vgb below 0.1 mV
Cw_vgb vgb   vss   10f                                       $ estimated wire load

*-----------------------------------------------------------------------
* Detector and replica units
*-----------------------------------------------------------------------
* Four units each, 1 uA a unit, weak inversion at IC about 0.03.
XMd1   dd    gd    vss   vss   sg13_lv_nmos w=12u l=1u       $ detector unit, area for matching, long for low 1/f
XMd2   dd    gd    vss   vss   sg13_lv_nmos w=12u l=1u       $ detector unit
XMd3   dd    gd    vss   vss   sg13_lv_nmos w=12u l=1u       $ detector unit
XMd4   dd    gd    vss   vss   sg13_lv_nmos w=12u l=1u       $ detector unit
XMr1   dr    gr    vss   vss   sg13_lv_nmos w=12u l=1u       $ replica unit
XMr2   dr    gr    vss   vss   sg13_lv_nmos w=12u l=1u       $ replica unit
XMr3   dr    gr    vss   vss   sg13_lv_nmos w=12u l=1u       $ replica unit
XMr4   dr    gr    vss   vss   sg13_lv_nmos w=12u l=1u       $ replica unit

*-----------------------------------------------------------------------
* PMOS mirrors, N = 3
*-----------------------------------------------------------------------
* Each diode is two units of 2 uA and each copy six units, so both sides
* fold 12 uA. One micron of length keeps the fold node's output
* resistance well above R_s + R_L at a diode pole near 15 MHz.
XPd1   dd    dd    vsw   vsw   sg13_lv_pmos w=6u l=1u        $ detector diode unit
XPd2   dd    dd    vsw   vsw   sg13_lv_pmos w=6u l=1u        $ detector diode unit
XPc1   fold  dd    vsw   vsw   sg13_lv_pmos w=6u l=1u        $ detector copy unit
XPc2   fold  dd    vsw   vsw   sg13_lv_pmos w=6u l=1u        $ detector copy unit
XPc3   fold  dd    vsw   vsw   sg13_lv_pmos w=6u l=1u        $ detector copy unit
XPc4   fold  dd    vsw   vsw   sg13_lv_pmos w=6u l=1u        $ detector copy unit
XPc5   fold  dd    vsw   vsw   sg13_lv_pmos w=6u l=1u        $ detector copy unit
XPc6   fold  dd    vsw   vsw   sg13_lv_pmos w=6u l=1u        $ detector copy unit
XPe1   dr    dr    vsw   vsw   sg13_lv_pmos w=6u l=1u        $ replica diode unit
XPe2   dr    dr    vsw   vsw   sg13_lv_pmos w=6u l=1u        $ replica diode unit
XPf1   sk    dr    vsw   vsw   sg13_lv_pmos w=6u l=1u        $ replica copy unit
XPf2   sk    dr    vsw   vsw   sg13_lv_pmos w=6u l=1u        $ replica copy unit
XPf3   sk    dr    vsw   vsw   sg13_lv_pmos w=6u l=1u        $ replica copy unit
XPf4   sk    dr    vsw   vsw   sg13_lv_pmos w=6u l=1u        $ replica copy unit
XPf5   sk    dr    vsw   vsw   sg13_lv_pmos w=6u l=1u        $ replica copy unit
XPf6   sk    dr    vsw   vsw   sg13_lv_pmos w=6u l=1u        $ replica copy unit
XCbd   dd    vsw   cap_cmim    w=8u    l=8u                  $ 96 fF bypass, carrier ripple off the copies
XCbr   dr    vsw   cap_cmim    w=8u    l=8u                  $ matches the detector bypass
Cw_dd  dd    vss   10f                                       $ estimated wire load
Cw_dr  dr    vss   10f                                       $ estimated wire load

*-----------------------------------------------------------------------
* NMOS sink mirror
*-----------------------------------------------------------------------
* Long lv NMOS lose about 0.6 of their current per volt of drain swing,
* so both sides of the sink are cascoded and the bottom devices sit at
* one drain voltage. vcas is a diode of narrow long NMOS fed by a small
* replica copy, about 0.1 V above the cascodes' own gate-source voltage.
XNs1   sb    sk    nsrc  vss   sg13_lv_nmos w=24u l=2u       $ sink diode unit, weak inversion, long for matching
XNs2   sb    sk    nsrc  vss   sg13_lv_nmos w=24u l=2u       $ sink diode unit
XNs3   sb    sk    nsrc  vss   sg13_lv_nmos w=24u l=2u       $ sink diode unit
XNk1   kb    sk    nsrc  vss   sg13_lv_nmos w=24u l=2u       $ sink output unit
XNk2   kb    sk    nsrc  vss   sg13_lv_nmos w=24u l=2u       $ sink output unit
XNk3   kb    sk    nsrc  vss   sg13_lv_nmos w=24u l=2u       $ sink output unit
XNcs   sk    vcas  sb    vss   sg13_lv_nmos w=48u l=0.5u     $ diode-side cascode, wide for low gate-source voltage
XNck   fold  vcas  kb    vss   sg13_lv_nmos w=48u l=0.5u     $ output cascode, same size
XPv    vcas  dr    vsw   vsw   sg13_lv_pmos w=0.6u l=1u      $ about 1 uA replica copy for the cascode bias
XNv    vcas  vcas  vss   vss   sg13_lv_nmos w=2u l=4u        $ long diode sets vcas, bottom devices near 0.1 V
XNsw   nsrc  en    vss   vss   sg13_lv_nmos w=12u l=0.13u    $ foot switch, 72 uA at a few mV; second cut on the sink path
Cw_sk  sk    vss   10f                                       $ estimated wire load
Cw_fd  fold  vss   15f                                       $ estimated wire load

.ends kited_core
