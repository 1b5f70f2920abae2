*=======================================================================
* kited_core.spice  Detector, replica and subtraction mirrors
*=======================================================================
.subckt kited_core vdd vss rf vgb en en_n fold

*-----------------------------------------------------------------------
* Supply switch
*-----------------------------------------------------------------------
* One switch feeds every PMOS of the cell, so its drop is common to
* detector and replica sides and cancels in the subtraction.
XMsw   vsw   en_n  vdd   vdd   sg13_lv_pmos w=2u    l=0.13u        $ 17 uA at about 20 mV; narrow and minimum length for 7 nA off at ff 85 C

*-----------------------------------------------------------------------
* Gate networks
*-----------------------------------------------------------------------
* The detector's gate capacitance (about 1.1 pF) rises with its
* inversion level, so a MIM shunt of the same size halves the drift of k
* with temperature.
XCcd   rf    gd    cap_cmim    w=19.9u l=19.9u                    $ C_c 590 fF, k 0.22
XCsd   gd    vss   cap_cmim    w=25.8u l=25.8u                    $ C_sh 1 pF
XRbd   gd    vgb   vss   rhigh w=1u    l=2.9u                     $ R_b 5 kohm; the gate recovers from the varactor shift of the carrier in 14 ns
Cw_gd  gd    vss   5f                                             $ estimated wire load

* The replica's coupling capacitor goes to vss, so its gate sees the
* same impedance without the carrier.
XCcr   vss   gr    cap_cmim    w=19.9u l=19.9u                    $ matches C_c
XCsr   gr    vss   cap_cmim    w=25.8u l=25.8u                    $ matches C_sh
XRbr   gr    vgb   vss   rhigh w=1u    l=2.9u                     $ matches R_b
Cw_gr  gr    vss   5f                                             $ estimated wire load

* Carrier leaking back through the detector's R_b must not reach the
* replica gate, so vgb is held by a large MIM inside the cell.
XCvgb  vgb   vss   cap_cmim    w=14.1u l=14.1u                    $ 0.3 pF, carrier on vgb below 1 mV
Cw_vgb vgb   vss   10f                                            $ estimated wire load

*-----------------------------------------------------------------------
* Detector and replica
*-----------------------------------------------------------------------
XMd    dd    gd    vss   vss   sg13_lv_nmos w=16u   l=2u  m=16    $ 8.6 uA at IC 0.07, 512 um2 for a 0.24 mV pair offset
XMr    dr    gr    vss   vss   sg13_lv_nmos w=16u   l=2u  m=16    $ replica, same

*-----------------------------------------------------------------------
* PMOS mirrors, N = 1
*-----------------------------------------------------------------------
* Strong inversion (gm/I about 7) over 20 um2 keeps each mirror's
* error near 0.5%, and the detector diode's pole near 20 MHz. The
* replica side carries no signal but is the same, so dd and dr sit at
* one voltage and the detector pair sees one drain voltage.
XPd    dd    dd    vsw   vsw   sg13_lv_pmos w=10u   l=2u          $ detector diode
XPc    fold  dd    vsw   vsw   sg13_lv_pmos w=10u   l=2u          $ detector copy
XPe    dr    dr    vsw   vsw   sg13_lv_pmos w=10u   l=2u          $ replica diode
XPf    sk    dr    vsw   vsw   sg13_lv_pmos w=10u   l=2u          $ replica copy
XCbd   dd    vsw   cap_cmim    w=8u    l=8u                       $ 96 fF, carrier ripple off the copy
XCbr   dr    vsw   cap_cmim    w=8u    l=8u                       $ matches the detector bypass
Cw_dd  dd    vss   10f                                            $ estimated wire load
Cw_dr  dr    vss   10f                                            $ estimated wire load

*-----------------------------------------------------------------------
* NMOS sink mirror
*-----------------------------------------------------------------------
* Long devices at IC about 3 keep gm/I near 14 for matching, and their
* saturation voltage under the 0.19 V that the fold node keeps at the
* lowest zero level. The replica side carries no signal, so the large
* gate area costs no speed.
XNs    sk    sk    nsrc  vss   sg13_lv_nmos w=12u   l=6u  m=3     $ sink diode, 216 um2
XNk    fold  sk    nsrc  vss   sg13_lv_nmos w=12u   l=6u  m=3     $ sink output
XNsw   nsrc  en    vss   vss   sg13_lv_nmos w=6u    l=0.13u       $ foot switch, 17 uA at a few mV; second cut on the sink path
Cw_sk  sk    vss   10f                                            $ estimated wire load
Cw_fd  fold  vss   15f                                            $ estimated wire load

.ends kited_core
