*=======================================================================
* kited_core.spice  Detector, replica and subtraction mirrors
*=======================================================================
* Drawn by layout/kited_core.tcl. The benches simulate its extracted
* netlist, so this schematic carries no estimated wire loads.
.subckt kited_core vdd vss rf vgb en en_n fold

*-----------------------------------------------------------------------
* Supply switch
*-----------------------------------------------------------------------
* One switch feeds every PMOS of the cell, so its drop is common to
* detector and replica sides and cancels in the subtraction.
XMsw   vsw   en_n  vdd   vdd   sg13_lv_pmos w=3u    l=0.13u        $ 46 uA at 30 mV; narrow and minimum length for 10 nA off at ff 85 C

*-----------------------------------------------------------------------
* Gate networks
*-----------------------------------------------------------------------
* The detector's gate capacitance (about 1.4 pF) rises with its
* inversion level, so a MIM shunt of about the same size halves the drift
* of k with temperature.
XCcd   rf    gd    cap_cmim    w=22.2u l=22.2u                    $ C_c 740 fF, k 0.22
XCsd   gd    vss   cap_cmim    w=28.9u l=28.9u                    $ C_sh 1.25 pF
XRbd   gd    vgb   vss   rhigh w=1u    l=2.9u                     $ R_b 5 kohm; the gate recovers from the varactor shift of the carrier in 14 ns

* The replica's coupling capacitor goes to vss, so its gate sees the
* same impedance without the carrier.
XCcr   vss   gr    cap_cmim    w=22.2u l=22.2u                    $ matches C_c
XCsr   gr    vss   cap_cmim    w=28.9u l=28.9u                    $ matches C_sh
XRbr   gr    vgb   vss   rhigh w=1u    l=2.9u                     $ matches R_b

* Carrier leaking back through the detector's R_b must not reach the
* replica gate, so vgb is held by a MIM inside the cell.
XCvgb  vgb   vss   cap_cmim    w=14.1u l=14.1u                    $ 0.3 pF, carrier on vgb below 1 mV

*-----------------------------------------------------------------------
* Detector and replica
*-----------------------------------------------------------------------
XMd    dd    gd    vss   vss   sg13_lv_nmos w=16u   l=2u ng=2  m=20    $ 11 uA at IC 0.09, 640 um2 for a 0.22 mV pair offset
XMr    dr    gr    vss   vss   sg13_lv_nmos w=16u   l=2u ng=2  m=20    $ replica, same

*-----------------------------------------------------------------------
* PMOS mirrors, N = 1
*-----------------------------------------------------------------------
* Strong inversion over 16 um2 keeps each mirror's error near 0.6% and
* the detector diode's pole near 23 MHz, with the detector's own drain
* and the gates as the only load (no bypass MIM). The replica side
* carries no signal but is the same, so dd and dr sit at one voltage and
* the detector pair sees one drain voltage.
XPd    dd    dd    vsw   vsw   sg13_lv_pmos w=11u   l=1.5u ng=2          $ detector diode
XPc    fold  dd    vsw   vsw   sg13_lv_pmos w=11u   l=1.5u ng=2          $ detector copy
XPe    dr    dr    vsw   vsw   sg13_lv_pmos w=11u   l=1.5u ng=2          $ replica diode
XPf    sk    dr    vsw   vsw   sg13_lv_pmos w=11u   l=1.5u ng=2          $ replica copy

*-----------------------------------------------------------------------
* NMOS sink mirror
*-----------------------------------------------------------------------
* Long devices in moderate inversion keep gm/I low for matching. Both
* sides are cascoded, so the output's drain capacitance and conductance
* stay off the fold node and the two bottom devices see one drain
* voltage. vcas is a diode at 2.4 times the cascodes' current density,
* which puts the bottom devices at 63 mV at tt and 84 mV at fast, so the
* output cascode keeps 0.15 V at the lowest zero level.
XNs    sb    sk    nsrc  vss   sg13_lv_nmos w=18u   l=6u ng=2  m=3     $ sink diode side, 324 um2
XNk    kb    sk    nsrc  vss   sg13_lv_nmos w=18u   l=6u ng=2  m=3     $ sink output side
XNcs   sk    vcas  sb    vss   sg13_lv_nmos w=40u   l=2u ng=4          $ diode-side cascode, weak inversion
XNck   fold  vcas  kb    vss   sg13_lv_nmos w=40u   l=2u ng=4          $ output cascode, four fingers for a small drain
XPv    vcas  dr    vsw   vsw   sg13_lv_pmos w=2u    l=1.5u             $ 2 uA replica copy
XNv    vcas  vcas  vss   vss   sg13_lv_nmos w=3u    l=2u               $ vcas diode, 2.4 times the cascode density
XNsw   nsrc  en    vss   vss   sg13_lv_nmos w=9u    l=0.13u       $ foot switch, 11 uA at a few mV; second cut on the sink path

.ends kited_core
