*=======================================================================
* kited.spice  KITED top cell, wiring only
*=======================================================================
.subckt kited vdd vss rf rfpa iref en avg z3 z2 z1 z0 s3 s2 s1 s0 vout
Xbias  vdd vss iref en en_n vgb vbc vbz vbb vbt kited_bias
Xcore  vdd vss rf rfpa vgb vbc en en_n fold    kited_core
Xzdac  vdd vss vbz z3 z2 z1 z0 en_n fold       kited_zdac
Xsdac  vdd vss s3 s2 s1 s0 fold load vbt       kited_sdac
Xavg   vdd vss avg iref en_n load vout filt    kited_avg
Xbuf   vdd vss vbb en_n filt vout vout         kited_buf
.ends kited
