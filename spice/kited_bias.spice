*=======================================================================
* kited_bias.spice  Reference mirrors, PTAT cell and enable
*=======================================================================
.subckt kited_bias vdd vss iref en en_n vgb vbc vbz vbb vbt

*-----------------------------------------------------------------------
* Enable inverter
*-----------------------------------------------------------------------
XMI1   en_n  en    vdd   vdd  sg13_lv_pmos w=0.6u l=0.13u  ; minimum length, drives 20 fF in a few ns
XMI2   en_n  en    vss   vss  sg13_lv_nmos w=0.3u l=0.13u  ; minimum length, low off leakage

*-----------------------------------------------------------------------
* Reference mirror
*-----------------------------------------------------------------------
XMR1   iref  iref  vdd   vdd  sg13_lv_pmos w=2u l=4u m=2   ; two reference units, 0.5 uA each, long for matching
XMR3   rcopy iref  vdd   vdd  sg13_lv_pmos w=2u l=4u       ; one unit copy, 0.5 uA
XSR3   ncas  en_n  rcopy vdd  sg13_lv_pmos w=0.5u l=0.13u  ; series cut, few mV at 0.5 uA
XMC    ncas  ncas  nref  vss  sg13_lv_nmos w=2u l=1u       ; cascode bias, same density as the cascodes
XMQ1   nref  nref  vss   vss  sg13_lv_nmos w=1u l=4u m=2   ; two sink units, 0.25 uA each, moderate inversion

* power-down clamps
XPR    iref  en    vdd   vdd  sg13_lv_pmos w=0.3u l=0.13u  ; lifts the mirror gates, carries the reference when off
XPQ    nref  en_n  vss   vss  sg13_lv_nmos w=0.3u l=0.13u  ; grounds the sink gates
XPC    ncas  en_n  vss   vss  sg13_lv_nmos w=0.3u l=0.13u  ; grounds the cascode gates

*-----------------------------------------------------------------------
* PTAT cell
*-----------------------------------------------------------------------
* The NMOS share the substrate, so to first order the current settles
* where R_p I = U_T ln(8). The models give about 1.35 times that, so
* R_p is sized from simulation for 1 uA at 27 C.
XMP1   pc1   pgate vdd   vdd  sg13_lv_pmos w=2u l=4u       ; mirror unit, 1 uA, long for matching
XMP2   pgate pgate vdd   vdd  sg13_lv_pmos w=2u l=4u       ; mirror unit, 1 uA, long for matching
XSP1   ngate en_n  pc1   vdd  sg13_lv_pmos w=0.5u l=0.13u  ; series cut, few mV at 1 uA
XSN2   pgate en    nc2   vss  sg13_lv_nmos w=0.5u l=0.13u  ; series cut, few mV at 1 uA
XMN1   ngate ngate vss   vss  sg13_lv_nmos w=1.6u l=2u m=5 ; five diode units, weak inversion at 1 uA
XCN2   nc2   ckg   nd2   vss  sg13_lv_nmos w=16u l=1u      ; cascode, holds the K = 8 side's drain off the supply
XMN2   nd2   ngate nsrc  vss  sg13_lv_nmos w=1.6u l=2u m=40 ; 40 units against 5, K = 8
XRP    nsrc  vss   vss        rhigh        w=1u l=42.7u    ; R_p, sets 1 uA at 27 C with the K = 8 side cascoded

* The cascode's gate comes from a diode stack of a K = 1 unit under a
* cascode at twice its density, so the K = 8 side's drain sits about
* 20 mV above ngate at every corner. The reference's cascode bias ncas
* left the cascode in triode at the slow corner below 1.1 V.
XMCK   ck    pgate vdd   vdd  sg13_lv_pmos w=2u l=4u       ; 1 uA of PTAT current
XSCK   ckg   en_n  ck    vdd  sg13_lv_pmos w=0.5u l=0.13u  ; series cut
XCKD   ckg   ckg   ckm   vss  sg13_lv_nmos w=8u l=1u       ; half the cascode's width
XCKB   ckm   ckm   vss   vss  sg13_lv_nmos w=1.6u l=2u m=5 ; the K = 1 side's five units
XPCK   ckg   en_n  vss   vss  sg13_lv_nmos w=0.3u l=0.13u  ; grounds the cascode gate

* power-down clamps
XPP    pgate en    vdd   vdd  sg13_lv_pmos w=0.3u l=0.13u  ; lifts the PMOS gates
XPN    ngate en_n  vss   vss  sg13_lv_nmos w=0.3u l=0.13u  ; grounds the NMOS gates

*-----------------------------------------------------------------------
* Start-up
*-----------------------------------------------------------------------
* A half-unit copy of the cell current works against a 0.1 uA sink
* from the reference, so sense stays low and kick high until the cell
* carries a fifth of its current. The sink current (about 0.12 uA with
* sense high) remains while the cell runs.
XMSP   sp    pgate vdd   vdd  sg13_lv_pmos w=1u l=4u       ; half-unit copy, 0.5 uA
XSSP   sense en_n  sp    vdd  sg13_lv_pmos w=0.3u l=0.13u  ; series cut
XMSN   sense nref  vss   vss  sg13_lv_nmos w=0.4u l=5u     ; 0.1 uA, sets the release threshold
XPS    sense en_n  vss   vss  sg13_lv_nmos w=0.3u l=0.13u  ; holds sense low, so kick is ready at enable

* kick = not (sense or en_n)
XMK1   kp    en_n  vdd   vdd  sg13_lv_pmos w=0.3u l=0.13u  ; minimum size, no static current
XMK2   kick  sense kp    vdd  sg13_lv_pmos w=0.3u l=0.13u  ; minimum size, no static current
XMK3   kick  sense vss   vss  sg13_lv_nmos w=0.15u l=0.13u ; minimum size, no static current
XMK4   kick  en_n  vss   vss  sg13_lv_nmos w=0.15u l=0.13u ; minimum size, no static current

XMS    pgate kick  ks    vss  sg13_lv_nmos w=0.15u l=0.13u ; minimum start-up device, pulls the PMOS gates down
XSS    ks    en    vss   vss  sg13_lv_nmos w=0.15u l=0.13u ; stacked with the start-up device, cuts its leakage

*-----------------------------------------------------------------------
* Detector gate bias
*-----------------------------------------------------------------------
XMG    gd    pgate vdd   vdd  sg13_lv_pmos w=2u l=4u m=8   ; 8 uA of PTAT current; vgb recovers from the carrier's varactor shift in 20 ns
XSG    vgb   en_n  gd    vdd  sg13_lv_pmos w=2u l=0.13u    ; series cut, few mV at 8 uA
XMD    vgb   vgb   vss   vss  sg13_lv_nmos w=16u l=1u ng=2 m=8 ; eight detector units; the cascoded detector runs at this density, so 10 uA on its ten
XPG    vgb   en_n  vss   vss  sg13_lv_nmos w=0.3u l=0.13u  ; turns the detector off

* vgb carries the core's decoupling and both gate networks (about
* 3.5 pF). One unit of the diode, compared with 0.85 of a PTAT unit,
* holds gsense high until the diode carries 85% of its current, and
* meanwhile a 4 uA PTAT copy charges vgb.
XMGc   gc    pgate vdd   vdd  sg13_lv_pmos w=1.7u l=4u     ; 0.85 uA, sets the release at 85% of the diode current
XSGc   gsense en_n gc    vdd  sg13_lv_pmos w=0.3u l=0.13u  ; series cut
XMGn   gsense vgb  vss   vss  sg13_lv_nmos w=16u l=1u ng=2      ; one diode unit, 1 uA when settled
XPGs   gsense en_n vss   vss  sg13_lv_nmos w=0.3u l=0.13u  ; holds the boost off when disabled
XMGi1  gboost gsense vdd vdd  sg13_lv_pmos w=0.3u l=0.13u  ; inverter, minimum size
XMGi2  gboost gsense vss vss  sg13_lv_nmos w=0.15u l=0.13u ; inverter, minimum size
XMGb   gb    pgate vdd   vdd  sg13_lv_pmos w=2u l=4u m=4   ; boost current, four units
XSGb   vgb   gboost gb   vdd  sg13_lv_pmos w=0.3u l=0.13u  ; boost switch, narrow and minimum length for leakage

*-----------------------------------------------------------------------
* Detector cascode bias
*-----------------------------------------------------------------------
* A detector unit under a cascode unit, both near the core's current
* densities, so the detector's drain sits within about 10 mV of vgb and
* its density equals the vgb diode's. The stack has its own branch,
* because the cascodes' gate-drain overlap couples every supply edge on
* the mirror diodes into vbc, which must not move vgb.
XMCB   cb    pgate vdd   vdd  sg13_lv_pmos w=2u l=4u       ; 1 uA of PTAT current
XSCB   vbc   en_n  cb    vdd  sg13_lv_pmos w=0.5u l=0.13u  ; series cut, few mV at 1 uA
XMBC   vbc   vbc   cbm   vss  sg13_lv_nmos w=2u l=0.5u     ; half a cascode unit, 0.5 uA/um against 0.63 uA/um in the core
XMBD   cbm   cbm   vss   vss  sg13_lv_nmos w=16u l=1u ng=2 ; one detector unit at the detector's 1 uA
XCBC   vbc   vss   cap_cmim w=18u l=18u                   ; 0.49 pF, absorbs the cascodes' overlap charge
XPBC   vbc   en_n  vss   vss  sg13_lv_nmos w=0.3u l=0.13u  ; grounds the cascode gates

*-----------------------------------------------------------------------
* Zero DAC bias
*-----------------------------------------------------------------------
* R_L with its temperature segment moves a few percent from 27 to
* 85 C, so the zero current is mostly reference. A PTAT share of 10%
* aims the zero's drift at 85 C slightly positive, inside the window
* that the -20 dBm reading leaves as the swing falls. The reference
* copy's output conductance adds about 26 mV/V of supply to the zero
* level.
XMZ    vbz   vbz   vdd   vdd  sg13_lv_pmos w=2u l=4u       ; DAC unit diode, 0.96 uA; z = s = 8 centres the untrimmed zero
XSZ    vbz   en    zc    vss  sg13_lv_nmos w=0.5u l=0.13u  ; series cut
XCZ    zc    ncas  zs    vss  sg13_lv_nmos w=4u l=1u       ; cascode, holds the sinks at the diode voltage
XMZR   zs    nref  vss   vss  sg13_lv_nmos w=0.78u l=4u m=4 ; 0.86 uA of reference current, four units
XMZP   zs    ngate vss   vss  sg13_lv_nmos w=0.77u l=2u    ; 0.10 uA of PTAT current, 0.48 of a PTAT unit
XPZ    vbz   en    vdd   vdd  sg13_lv_pmos w=0.3u l=0.13u  ; turns the DAC off

*-----------------------------------------------------------------------
* Buffer tail bias
*-----------------------------------------------------------------------
XMB    vbb   vbb   vdd   vdd  sg13_lv_pmos w=4u l=1u       ; tail unit diode, 2.5 uA
XSB    vbb   en    bc    vss  sg13_lv_nmos w=1u l=0.13u    ; series cut, few mV at 2.5 uA
XCB    bc    ncas  bs    vss  sg13_lv_nmos w=10u l=1u      ; cascode, holds the sinks at the diode voltage
XMB0   bs    nref  vss   vss  sg13_lv_nmos w=1u l=4u m=10  ; ten sink units, 2.5 uA
XPB    vbb   en    vdd   vdd  sg13_lv_pmos w=0.3u l=0.13u  ; turns the tail off

*-----------------------------------------------------------------------
* Temperature segment gate bias
*-----------------------------------------------------------------------
* Two diodes at 0.5 uA of PTAT current put about 0.7 V on the swing
* DAC's segment, independent of the supply, and their fall with
* temperature adds to the segment's rise.
XMTB   tb    pgate vdd   vdd  sg13_lv_pmos w=1u l=4u       ; 0.5 uA of PTAT current
XSTB   vbt   en_n  tb    vdd  sg13_lv_pmos w=0.5u l=0.13u  ; series cut
XTB1   vbt   vbt   tbm   vss  sg13_lv_nmos w=0.5u l=2u     ; upper diode
XTB2   tbm   tbm   vss   vss  sg13_lv_nmos w=0.5u l=2u     ; lower diode
XPTB   vbt   en_n  vss   vss  sg13_lv_nmos w=0.3u l=0.13u  ; turns the segment off

*-----------------------------------------------------------------------
* Wire loads
*-----------------------------------------------------------------------
Cw_iref  iref  vss 5f  ; estimated wire load
Cw_nref  nref  vss 5f  ; estimated wire load
Cw_ncas  ncas  vss 5f  ; estimated wire load
Cw_pgate pgate vss 5f  ; estimated wire load
Cw_ngate ngate vss 5f  ; estimated wire load
Cw_nsrc  nsrc  vss 5f  ; estimated wire load
Cw_sense sense vss 5f  ; estimated wire load
Cw_kick  kick  vss 5f  ; estimated wire load
Cw_gsns  gsense vss 5f ; estimated wire load
Cw_en_n  en_n  vss 5f  ; estimated wire load
Cw_vbt   vbt   vss 10f ; estimated wire load

.ends kited_bias
