* KITED core input shunt resistance at 2.44 GHz
*=======================================================================
* core_input.sp  Input shunt of the drawn core alone
*=======================================================================
* The gate and cascode bias come from copies of the bias cell's vgb
* diode and cascode stack at their typical PTAT currents, rfpa is tied
* to vss, and fold drives a resistor near the swing DAC's typical trim,
* so the core sits at its working point.
* Integration: gear, reltol 1e-4 (from the configuration) for the bias
* transient; the figure comes from an AC run.
Vdd    vsup  0     {vdd}
Rsup   vsup  vdd   1                                          $ supply source and bond wire
Ven    ven   0     {vdd}
Ren    ven   en    1k
Renn   en_n  0     1k

* vgb diode and cascode bias as in the bias cell
Ibias  vdd   vgb   8u
XMD    vgb   vgb   0     0     sg13_lv_nmos w=16u l=1u ng=2 m=8
Icas   vdd   vbc   2u
XMBC   vbc   vbc   cbm   0     sg13_lv_nmos w=4u l=0.5u
XMBD   cbm   cbm   0     0     sg13_lv_nmos w=16u l=1u ng=2 m=2

* Next stage: the swing DAC near its typical trim
XRL    fold  0     0     rhigh w=1u l=60u                     $ about 85 kohm, R_s and R_L near the typical trim

* 50 ohm line at the tap, seen as two halves in parallel
Rline  tap   0     25
Vtap   tap   rf    0                                          $ ammeter for the core's share
Iac    0     tap   dc 0 ac 1m

Xcore  vdd   0     rf    0     vgb   vbc   en    en_n  fold  kited_core

.control
set num_threads=1

* Quiescent point from a transient, then the operating point
save v(vgb) v(fold) i(vtap)
tran 5n 1u 0 10n
meas tran vgb_tran avg v(vgb) from=0.9u to=1u
op
let vgb_mv = v(vgb) * 1e3
let fold_mv = v(fold) * 1e3
echo "vgb_mv = $&vgb_mv"
echo "fold_mv = $&fold_mv"

* Shunt resistance
save i(vtap) v(rf)
ac lin 3 2.43g 2.45g
let yin = i(vtap) / v(rf)
let rin = 1 / real(yin)
let cin = imag(yin) / (2*pi*2.44g)
meas ac core_rshunt_ohm find rin at=2.44g
meas ac core_cin_f find cin at=2.44g
let rshunt_k = core_rshunt_ohm / 1000
let cin_ff = core_cin_f * 1e15
echo "rshunt_kohm = $&rshunt_k"
echo "cin_ff = $&cin_ff"
.endc
.end
