* KITED input admittance at both taps, 2.44 GHz
*=======================================================================
* input.sp  Input shunt resistance and capacitance at rf and rfpa
*=======================================================================
* Integration: gear, reltol 1e-4 (from the configuration) for the bias
* transient, 10 ns maximum step; the figure comes from an AC run.
.param prf=-8 rfon=0 tap=0 trf=1u ten=0 zcode=8 scode=8 tramp=0 enable=1
.include spice/kited.spice
.include bench/fixture.spice
Xdut   vdd   0     rf rfpa iref en avg z3 z2 z1 z0 s3 s2 s1 s0 vout kited

* Small-signal drive at both taps. The unused tap's wire is open, so
* each run reads one pin through its own ammeter.
Iac    0     tap   dc 0 ac 1m
Iacpa  0     pan   dc 0 ac 1m

.control
set num_threads=1

*-----------------------------------------------------------------------
* Quiescent point
*-----------------------------------------------------------------------
* The operating point must carry the PTAT current that a transient
* settles to, so that a cell stuck at zero current gives no figure.
save @n.xdut.xbias.xmn1.nsg13_lv_nmos[ids] @n.xdut.xbias.xmd.nsg13_lv_nmos[ids] v(xdut.vgb) i(vtap) v(rf) i(vpat) v(rfpa)
tran 5n 2u 0 10n
meas tran cell_tran avg @n.xdut.xbias.xmn1.nsg13_lv_nmos[ids] from=1.8u to=2u
set cell_ref = "$&cell_tran"
op
let cell_err = abs(@n.xdut.xbias.xmn1.nsg13_lv_nmos[ids] / $cell_ref - 1)
let vgb_mv = v(xdut.vgb) * 1e3
let vgb_ua = @n.xdut.xbias.xmd.nsg13_lv_nmos[ids] * 1e6
echo "vgb_mv = $&vgb_mv"
echo "vgb_diode_ua = $&vgb_ua"
set bias_ok = 1
if cell_err > 0.01
  echo "error: the operating point's PTAT current differs from the transient"
  set bias_ok = 0
end

*-----------------------------------------------------------------------
* Line tap, rfpa tied to vss
*-----------------------------------------------------------------------
ac lin 3 2.43g 2.45g
let yin = i(vtap) / v(rf)
let rin = 1 / real(yin)
let cin = imag(yin) / (2*pi*2.44g)
meas ac rshunt_ohm find rin at=2.44g
meas ac cin_f find cin at=2.44g
let rshunt_k = rshunt_ohm / 1000
let cin_ff = cin_f * 1e15
if $bias_ok = 1
  echo "rshunt_kohm = $&rshunt_k"
  echo "cin_ff = $&cin_ff"
end

*-----------------------------------------------------------------------
* PA-output tap, rf tied to vss
*-----------------------------------------------------------------------
alterparam tap = 1
reset
op
let pa_cell_err = abs(@n.xdut.xbias.xmn1.nsg13_lv_nmos[ids] / $cell_ref - 1)
if pa_cell_err > 0.01
  echo "error: the PA-tap operating point's PTAT current differs from the transient"
  set bias_ok = 0
end
ac lin 3 2.43g 2.45g
let ypa = i(vpat) / v(rfpa)
let rpa = 1 / real(ypa)
let cpa = imag(ypa) / (2*pi*2.44g)
meas ac pa_rshunt_ohm find rpa at=2.44g
meas ac pa_cin_f find cpa at=2.44g
let pa_rshunt_k = pa_rshunt_ohm / 1000
let pa_cin_ff = pa_cin_f * 1e15
if $bias_ok = 1
  echo "pa_rshunt_kohm = $&pa_rshunt_k"
  echo "pa_cin_ff = $&pa_cin_ff"
end
echo "source = extracted kited_core, other cells schematic"
.endc
.end
