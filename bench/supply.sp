* KITED enabled supply current, codes 1111, no RF and -5 dBm
*=======================================================================
* supply.sp  Enabled supply current, the larger of no RF and -5 dBm
*=======================================================================
* Integration: gear, reltol 1e-4 (from the configuration), 1 ns maximum
* step; the carrier itself holds the step near 20 ps once it starts.
.param prf=-5 rfon=1 tap=0 trf=1.5u ten=0 zcode=15 scode=15 tramp=0 enable=1
.include spice/kited.spice
.include bench/fixture.spice
Xdut   vdd   0     rf rfpa iref en avg z3 z2 z1 z0 s3 s2 s1 s0 vout kited

.control
set num_threads=1
save i(vdd) v(vout)
tran 20p 1.6u 0 1n

* no RF before the carrier starts, -5 dBm over its last 20 periods
meas tran idd_norf_a avg i(vdd) from=1.3u to=1.5u
meas tran idd_rf_a avg i(vdd) from=1.5918u to=1.6u
let idd_norf = -idd_norf_a * 1e6
let idd_rf = -idd_rf_a * 1e6
let idd = idd_norf
if idd_rf > idd_norf
  let idd = idd_rf
end
echo "idd_norf_ua = $&idd_norf"
echo "idd_rf_ua = $&idd_rf"
echo "idd_ua = $&idd"
echo "source = extracted kited_core, other cells schematic"
.endc
.end
