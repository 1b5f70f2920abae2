* KITED enabled supply current, codes 1111, -5 dBm
.param prf=-5 rfon=1 trf=1.5u ten=0 zcode=15 scode=15 tramp=0 enable=1
.include spice/kited.spice
.include bench/fixture.spice
Xdut   vdd   0     rf iref en z3 z2 z1 z0 s3 s2 s1 s0 vout kited

.control
set num_threads=1
save i(vdd) v(vout)
tran 20p 1.65u 0 1n
meas tran idd_a avg i(vdd) from=1.6418u to=1.65u
meas tran idd_norf_a avg i(vdd) from=1.3u to=1.5u
let idd = -idd_a * 1e6
let idd_norf = -idd_norf_a * 1e6
echo "idd_ua = $&idd"
echo "idd_norf_ua = $&idd_norf"
echo "source = schematic"
.endc
.end
