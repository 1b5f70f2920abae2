*=======================================================================
* kited_core.spice  Detector, replica and subtraction mirrors
*=======================================================================
* Drawn by layout/kited_core.tcl. The benches simulate its extracted
* netlist, so this schematic carries no estimated wire loads.
.subckt kited_core vdd vss rf rfpa vgb vbc en en_n fold

*-----------------------------------------------------------------------
* Supply switch
*-----------------------------------------------------------------------
* One switch feeds every PMOS of the cell, so its drop is common to
* detector and replica sides and cancels in the subtraction.
XMsw   vsw   en_n  vdd   vdd   sg13_lv_pmos w=3u    l=0.13u        $ 42 uA at 30 mV; narrow and minimum length for 10 nA off at ff 85 C

*-----------------------------------------------------------------------
* Gate networks
*-----------------------------------------------------------------------
* One network serves both taps. The user drives rf or rfpa and ties the
* other to vss, where its capacitor joins the shunt arm. The arm is kept
* near 0.85 pF, so that C_c alone sets about 230 fF at the line tap and
* k stays high for the noise at the fast corner. The MIM part of the
* arm holds k within about 10% as the gate's own capacitance moves with
* temperature, current and the MIM corners.
XCcd   rf    gd    cap_cmim    w=14.1u l=14.1u                    $ C_c 300 fF, k 0.26 at the line tap
XCpd   rfpa  gd    cap_cmim    w=5.95u l=5.95u                    $ C_pa 54 fF, 15 dB below C_c for the PA-output tap
XCsd   gd    vss   cap_cmim    w=14.1u l=14.1u                    $ C_sh 0.30 pF beside 0.44 pF of gate
XRbd   gd    vgb   vss   rhigh w=2u    l=1.3u                     $ R_b 1 kohm; its noise stays below the pair's shot noise

* The replica's two coupling capacitors go to vss, so its gate sees the
* same impedance without the carrier.
XCcr   vss   gr    cap_cmim    w=14.1u l=14.1u                    $ matches C_c
XCpr   vss   gr    cap_cmim    w=5.95u l=5.95u                    $ matches C_pa
XCsr   gr    vss   cap_cmim    w=14.1u l=14.1u                    $ matches C_sh
XRbr   gr    vgb   vss   rhigh w=2u    l=1.3u                     $ matches R_b

* With R_b this small the carrier on the detector gate reaches vgb,
* where the vgb diode would rectify it, so vgb is held by a MIM of
* 65 ohm at the carrier.
XCvgb  vgb   vss   cap_cmim    w=25.8u l=25.8u                    $ 1.0 pF, 2.6 mV of the -5 dBm carrier on vgb

*-----------------------------------------------------------------------
* Detector and replica
*-----------------------------------------------------------------------
XMd    dn    gd    vss   vss   sg13_lv_nmos w=16u   l=1u ng=2  m=10    $ 10 uA at IC 0.09; 160 um2 keeps the gate arm small, 0.44 mV pair offset
XMr    rn    gr    vss   vss   sg13_lv_nmos w=16u   l=1u ng=2  m=10    $ replica, same

* The cascodes hold both drains near vgb, so the detector's density
* matches the vgb diode's and no longer follows the supply, and the
* detector's drain capacitance leaves the mirror's diode node. They are
* narrow, because their drain junctions are the diode node's only
* capacitance to ground, which a supply edge must discharge through
* the diode.
XMdc   dd    vbc   dn    vss   sg13_lv_nmos w=4u    l=0.5u     m=4     $ 16 um wide, 2.5 uA a unit against 2 uA in the vbc diode
XMrc   dr    vbc   rn    vss   sg13_lv_nmos w=4u    l=0.5u     m=4     $ replica cascode, same

*-----------------------------------------------------------------------
* PMOS mirrors, N = 1
*-----------------------------------------------------------------------
* Strong inversion over 35 um2 keeps each mirror's error near 0.4%. The
* length holds the copy's output conductance down where fold climbs
* toward vsw at the slow corner, which otherwise takes 0.6% of the swing
* for an 80 mV supply droop. The replica side carries no signal but is
* the same, so dd and dr sit at one voltage.
XPd    dd    dd    vsw   vsw   sg13_lv_pmos w=16u   l=2.2u ng=2          $ detector diode
XPc    fold  dd    vsw   vsw   sg13_lv_pmos w=16u   l=2.2u ng=2          $ detector copy
XPe    dr    dr    vsw   vsw   sg13_lv_pmos w=16u   l=2.2u ng=2          $ replica diode
XPf    sk    dr    vsw   vsw   sg13_lv_pmos w=16u   l=2.2u ng=2          $ replica copy

*-----------------------------------------------------------------------
* NMOS sink mirror
*-----------------------------------------------------------------------
* Devices in moderate inversion keep gm/I low for matching. Both sides
* are cascoded, so the output's drain capacitance and conductance stay
* off the fold node and the two bottom devices see one drain voltage.
* vcas is a diode at 2.4 times the cascodes' current density, which puts
* the bottom devices at 60 to 85 mV. The sink's gate node delays the
* replica's share of every supply edge against the detector's, so the
* sink is kept at 3 um: at 6 um its larger gate doubled that delay for
* about the same offset.
XNs    sb    sk    nsrc  vss   sg13_lv_nmos w=18u   l=3u ng=2  m=3     $ sink diode side, 162 um2
XNk    kb    sk    nsrc  vss   sg13_lv_nmos w=18u   l=3u ng=2  m=3     $ sink output side
XNcs   sk    vcas  sb    vss   sg13_lv_nmos w=40u   l=2u ng=4          $ diode-side cascode, weak inversion
XNck   fold  vcas  kb    vss   sg13_lv_nmos w=40u   l=2u ng=4          $ output cascode, four fingers for a small drain
XPv    vcas  dr    vsw   vsw   sg13_lv_pmos w=3u    l=2.2u             $ 1.9 uA replica copy, the mirror's length
XNv    vcas  vcas  vss   vss   sg13_lv_nmos w=3u    l=2u               $ vcas diode, 2.4 times the cascode density
XNsw   nsrc  en    vss   vss   sg13_lv_nmos w=9u    l=0.13u       $ foot switch, 10 uA at a few mV; second cut on the sink path

.ends kited_core
