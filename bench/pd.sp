* KITED power-down current, codes 0000 and 1111, no RF
.param prf=-8 rfon=0 trf=1u ten=0 zcode=0 scode=0 tramp=0 enable=0
.include bench/fixture.spice

* The top cell's wiring, placed flat so that each block's supply terminal
* can be probed
Xbias  vdd 0 iref en en_n vgb vbz vbb           kited_bias
Xcore  vdd 0 rf vgb en en_n fold                kited_core
Xzdac  vdd 0 vbz z3 z2 z1 z0 en_n fold          kited_zdac
Xsdac  vdd 0 s3 s2 s1 s0 fold load              kited_sdac
Xbuf   vdd 0 vbb en_n load vout vout            kited_buf
.probe i(Xbias,1) i(Xcore,1) i(Xzdac,1) i(Xsdac,1) i(Xbuf,1)

.control
set num_threads=1
set codes = ( 0 15 )
foreach code $codes
  alterparam zcode = $code
  alterparam scode = $code
  reset
  tran 100n 40u 0 100n
  meas tran ivdd avg i(vdd) from=35u to=40u
  meas tran iref_a avg i(vrefm) from=35u to=40u
  meas tran ibias avg xbias:vdd#branch from=35u to=40u
  meas tran icore avg xcore:vdd#branch from=35u to=40u
  meas tran izdac avg xzdac:vdd#branch from=35u to=40u
  meas tran isdac avg xsdac:vdd#branch from=35u to=40u
  meas tran ibuf avg xbuf:vdd#branch from=35u to=40u
  let ipd = (-ivdd - iref_a) * 1e9
  let nbias = ibias * 1e9
  let ncore = icore * 1e9
  let nzdac = izdac * 1e9
  let nsdac = isdac * 1e9
  let nbuf = ibuf * 1e9
  echo "ipd_na = $&ipd"
  echo "ipd_code$code""_bias_na = $&nbias"
  echo "ipd_code$code""_core_na = $&ncore"
  echo "ipd_code$code""_zdac_na = $&nzdac"
  echo "ipd_code$code""_sdac_na = $&nsdac"
  echo "ipd_code$code""_buf_na = $&nbuf"
end
echo "source = schematic"
.endc
.end
