* KITED input shunt resistance at 2.44 GHz
.param prf=-8 rfon=0 trf=1u ten=0 zcode=8 scode=8 tramp=0 enable=1
.include spice/kited.spice
.include bench/fixture.spice
Xdut   vdd   0     rf iref en z3 z2 z1 z0 s3 s2 s1 s0 vout kited

* Small-signal drive at the tap; the ammeter Vtap reads the cell's share
Iac    0     tap   dc 0 ac 1m

.control
set num_threads=1
op
let vgb_dc = v(xdut.vgb)
echo "vgb_v = $&vgb_dc"
ac lin 3 2.43g 2.45g
let yin = i(vtap) / v(rf)
let gin = real(yin)
let cin = imag(yin) / (2*pi*2.44g)
let rin = 1 / gin
meas ac rshunt_ohm find rin at=2.44g
meas ac cin_f find cin at=2.44g
let rshunt_k = rshunt_ohm / 1000
let cin_ff = cin_f * 1e15
echo "rshunt_kohm = $&rshunt_k"
echo "cin_ff = $&cin_ff"
echo "source = schematic"
.endc
.end
