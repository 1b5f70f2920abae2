* kited_bias start-up, settled currents and power-down
.include spice/kited_bias.spice
.option method=gear reltol=1e-4
* Integration: gear, reltol 1e-4, 5 ns maximum step

*-----------------------------------------------------------------------
* Stimulus modes
*-----------------------------------------------------------------------
* mode 1: supply at vdd, enable rises at 1 us
* mode 2: enable tied to the supply, supply ramps from 0 in 10 us
* mode 3: supply at vdd, enable low
.param mode   = 1
.param vstart = {mode == 2 ? 0 : vdd}
.param ien0   = {mode == 2 ? 0 : 1u}
.param ten    = {mode == 1 ? 1u : 10u}
.param ven0   = {mode == 2 ? vdd : 0}
.param ven1   = {mode == 3 ? 0 : vdd}

*-----------------------------------------------------------------------
* Supplies, enable and reference
*-----------------------------------------------------------------------
Vsup   vdd    0      PWL(0 {vstart} 10u {vdd})
Vldd   ldd    0      PWL(0 {vstart} 10u {vdd})
Vtail  tail   0      PWL(0 {0.5*vstart} 10u {0.5*vdd})

Ven    en_drv 0      PWL(0 0 {ten} {ven0} {ten+1n} {ven1})
Ren    en_drv en     10k

* The reference follows the supply in the ramp, as a reference on the
* same supply would.
Vmeter iref   irefm  0
Iref   irefm  0      PWL(0 {ien0} 10u 1u)
Rref   irefm  0      10Meg

*-----------------------------------------------------------------------
* Block under test
*-----------------------------------------------------------------------
X1 vdd 0 iref en en_n vgb vbc vbz vbb vbt kited_bias

*-----------------------------------------------------------------------
* Loads
*-----------------------------------------------------------------------
XCen   en_n   0      cap_cmim w=3.65u l=3.65u

* detector and replica gate networks, core decoupling
XRb1   vgb    gdet   0    rhigh w=1u l=33.7u
XRb2   vgb    grep   0    rhigh w=1u l=33.7u
XCdet  gdet   0      cap_cmim w=14.1u l=14.1u
XCrep  grep   0      cap_cmim w=14.1u l=14.1u
XCdec  vgb    0      cap_cmim w=36.5u l=36.5u

* zero DAC gates
XCz    vbz    ldd    cap_cmim w=8.2u l=8.2u

* buffer tail, 14 units
XT01   tail   vbb    ldd  ldd  sg13_lv_pmos w=4u l=1u
XT02   tail   vbb    ldd  ldd  sg13_lv_pmos w=4u l=1u
XT03   tail   vbb    ldd  ldd  sg13_lv_pmos w=4u l=1u
XT04   tail   vbb    ldd  ldd  sg13_lv_pmos w=4u l=1u
XT05   tail   vbb    ldd  ldd  sg13_lv_pmos w=4u l=1u
XT06   tail   vbb    ldd  ldd  sg13_lv_pmos w=4u l=1u
XT07   tail   vbb    ldd  ldd  sg13_lv_pmos w=4u l=1u
XT08   tail   vbb    ldd  ldd  sg13_lv_pmos w=4u l=1u
XT09   tail   vbb    ldd  ldd  sg13_lv_pmos w=4u l=1u
XT10   tail   vbb    ldd  ldd  sg13_lv_pmos w=4u l=1u
XT11   tail   vbb    ldd  ldd  sg13_lv_pmos w=4u l=1u
XT12   tail   vbb    ldd  ldd  sg13_lv_pmos w=4u l=1u
XT13   tail   vbb    ldd  ldd  sg13_lv_pmos w=4u l=1u
XT14   tail   vbb    ldd  ldd  sg13_lv_pmos w=4u l=1u

.save v(vdd) v(en) v(vgb) i(Vsup) i(Vmeter)
.save @n.x1.xmn1.nsg13_lv_nmos[ids]
.save @n.x1.xmd.nsg13_lv_nmos[ids]
.save @n.x1.xmz.nsg13_lv_pmos[ids] @n.x1.xmb.nsg13_lv_pmos[ids]

.control
set num_threads=1

* enable step
tran 2n 6u 0 5n
let iptat = @n.x1.xmn1.nsg13_lv_nmos[ids]
let ivgb  = @n.x1.xmd.nsg13_lv_nmos[ids]
let ivbz  = abs(@n.x1.xmz.nsg13_lv_pmos[ids])
let ivbb  = abs(@n.x1.xmb.nsg13_lv_pmos[ids])
let idd   = -i(Vsup)
meas tran vdd_en   find v(vdd) at=6u
meas tran iptat_en avg iptat from=5.5u to=6u
meas tran ivgb_en  avg ivgb  from=5.5u to=6u
meas tran ivbz_en  avg ivbz  from=5.5u to=6u
meas tran ivbb_en  avg ivbb  from=5.5u to=6u
meas tran idd_en   avg idd   from=5.5u to=6u
meas tran vgb_en   avg v(vgb) from=5.5u to=6u
let en_half   = 0.5*vdd_en
let cell90_en = 0.9*iptat_en
meas tran tedge_en when v(en)=$&en_half rise=1
meas tran tcell_en when iptat=$&cell90_en cross=last
let start_en = (tcell_en - tedge_en)*1e6
let iptat_ua = iptat_en*1e6
let ivgb_ua  = ivgb_en*1e6
let ivbz_ua  = ivbz_en*1e6
let ivbb_ua  = ivbb_en*1e6
let idd_ua   = idd_en*1e6
let vgb_mv   = vgb_en*1e3
echo "start_us = $&start_en"
echo "iptat_ua = $&iptat_ua"
echo "ivgb_ua = $&ivgb_ua"
echo "ivbz_ua = $&ivbz_ua"
echo "ivbb_ua = $&ivbb_ua"
echo "idd_ua = $&idd_ua"
echo "vgb_mv = $&vgb_mv"

* supply ramp
alterparam mode=2
reset
tran 2n 16u 0 5n
let iptat_r = @n.x1.xmn1.nsg13_lv_nmos[ids]
meas tran vdd_ramp   find v(vdd) at=16u
meas tran iptat_ramp avg iptat_r from=15.5u to=16u
let sup90_ramp  = 0.9*vdd_ramp
let cell90_ramp = 0.9*iptat_ramp
meas tran tsup_ramp  when v(vdd)=$&sup90_ramp rise=1
meas tran tcell_ramp when iptat_r=$&cell90_ramp cross=last
let lead_ramp = (tcell_ramp - tsup_ramp)*1e6
echo "ramp_lead_us = $&lead_ramp"

* A cell that settles before the supply reaches 90% starts in zero time.
let start_ramp = lead_ramp
if lead_ramp < 0
  let start_ramp = 0
end
echo "start_us = $&start_ramp"

* power-down
alterparam mode=3
reset
tran 2n 4u 0 10n
let ipd = -i(Vsup) - i(Vmeter)
meas tran ipd_avg avg ipd from=3u to=4u

let ipd_na   = ipd_avg*1e9
echo "ipd_na = $&ipd_na"
echo "source = schematic"
.endc
.end
