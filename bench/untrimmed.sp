* KITED untrimmed zero-input level, codes 1000
*=======================================================================
* untrimmed.sp  Zero-input level at mid codes, no RF
*=======================================================================
* Integration: gear, reltol 1e-4 (from the configuration), 10 ns step.
* Each mismatch sample is one run, and the sign-off table gives the
* spread of the samples.
.param prf=-8 rfon=0 tap=0 trf=1u ten=0 zcode=8 scode=8 tramp=0 enable=1
.include spice/kited.spice
.include bench/fixture.spice
Xdut   vdd   0     rf rfpa iref en avg z3 z2 z1 z0 s3 s2 s1 s0 vout kited

.control
set num_threads=1
save v(vout)
tran 10n 2.5u 0 10n
meas tran zero_v avg v(vout) from=2.3u to=2.5u
let zero = zero_v * 1000
echo "zero_mv = $&zero"
echo "source = extracted kited_core, other cells schematic"
.endc
.end
