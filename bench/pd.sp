* KITED power-down current, codes 0000 and 1111, no RF
*=======================================================================
* pd.sp  Power-down supply current and each block's share
*=======================================================================
* Integration: gear, reltol 1e-4 (from the configuration), 100 ns step
.param prf=-8 rfon=0 tap=0 trf=1u ten=0 zcode=0 scode=0 tramp=0 enable=0
.include bench/fixture.spice

* The top cell's wiring, placed flat so that each block's supply
* terminal can be probed
Xbias  vdd 0 iref en en_n vgb vbc vbz vbb vbt   kited_bias
Xcore  vdd 0 rf rfpa vgb vbc en en_n fold      kited_core
Xzdac  vdd 0 vbz z3 z2 z1 z0 en_n fold          kited_zdac
Xsdac  vdd 0 s3 s2 s1 s0 fold load vbt          kited_sdac
Xavg   vdd 0 avg iref en_n load vout filt       kited_avg
Xbuf   vdd 0 vbb en_n filt vout vout            kited_buf
.probe i(Xbias,1) i(Xcore,1) i(Xzdac,1) i(Xsdac,1) i(Xavg,1) i(Xbuf,1)

.control
set num_threads=1

* The reference keeps flowing through the bias block's iref clamp, so
* the current drawn out of the iref pin is taken off the supply current
* and off the bias block's share.
set codes = ( 0 15 )
foreach code $codes
  alterparam zcode = $code
  alterparam scode = $code
  reset
  tran 100n 40u 0 100n
  meas tran ivdd_$code avg i(vdd) from=35u to=40u
  meas tran iref_$code avg i(vrefm) from=35u to=40u
  meas tran ibias_$code avg xbias:vdd#branch from=35u to=40u
  meas tran icore_$code avg xcore:vdd#branch from=35u to=40u
  meas tran izdac_$code avg xzdac:vdd#branch from=35u to=40u
  meas tran isdac_$code avg xsdac:vdd#branch from=35u to=40u
  meas tran iavg_$code avg xavg:vdd#branch from=35u to=40u
  meas tran ibuf_$code avg xbuf:vdd#branch from=35u to=40u
  meas tran vout_$code avg v(vout) from=35u to=40u
  let ipd = (-ivdd_$code - iref_$code) * 1e9
  let nbias = (ibias_$code - iref_$code) * 1e9
  let ncore = icore_$code * 1e9
  let nzdac = izdac_$code * 1e9
  let nsdac = isdac_$code * 1e9
  let navg = iavg_$code * 1e9
  let nbuf = ibuf_$code * 1e9
  let nref = iref_$code * 1e9
  let vout_mv = vout_$code * 1e3
  echo "ipd_na = $&ipd"
  echo "ipd_code{$code}_bias_na = $&nbias"
  echo "ipd_code{$code}_core_na = $&ncore"
  echo "ipd_code{$code}_zdac_na = $&nzdac"
  echo "ipd_code{$code}_sdac_na = $&nsdac"
  echo "ipd_code{$code}_avg_na = $&navg"
  echo "ipd_code{$code}_buf_na = $&nbuf"
  echo "iref_code{$code}_na = $&nref"
  echo "vout_off_code{$code}_mv = $&vout_mv"
end
echo "source = extracted kited_core, other cells schematic"
.endc
.end
