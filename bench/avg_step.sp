* KITED averaging mode: no-RF zero level against the fast mode, and the time constant
*=======================================================================
* avg_step.sp  Averaging mode, no RF, codes 4 to 12 and 8
*=======================================================================
* Integration: gear, reltol 1e-4 (from the configuration), 20 ns
* largest step; with no carrier the run is a few thousand points.
*
* One run, so both modes share the mismatch draw:
*   0 to 3 us     fast mode, the bias settles and the zero level is read
*   3 us          avg rises with a 1 ns edge
*   3 to 14 us    averaging mode, settled over 9 time constants at the
*                 slowest corner, and the zero level is read again
*   14 us         the zero code steps from 4 to 12 (bit 3, 1 ns edge)
*   14 to 26 us   the step settles; its 10 to 90% rise is the figure
.param prf=-20 rfon=0 tap=0 trf=30u ten=0 zcode=4 scode=8 tramp=0 enable=1
.include spice/kited.spice
.include bench/fixture.spice
.param avgmode = 0  avgmode2 = 1  tavg = 3u
.param zcode2 = 12  tz = 14u
Xdut   vdd   0     rf rfpa iref en avg z3 z2 z1 z0 s3 s2 s1 s0 vout kited

.control
set num_threads=1
save v(vout)
tran 10n 26u 0 20n

*-----------------------------------------------------------------------
* Zero level in each mode
*-----------------------------------------------------------------------
* Each level must hold within 20 uV between the two halves of its
* window, so neither is read while it still settles.
meas tran fast_a avg v(vout) from=2.6u to=2.8u
meas tran fast_b avg v(vout) from=2.8u to=3.0u
meas tran avg_a avg v(vout) from=13.6u to=13.8u
meas tran avg_b avg v(vout) from=13.8u to=14.0u
meas tran end_a avg v(vout) from=25.6u to=25.8u
meas tran end_b avg v(vout) from=25.8u to=26.0u
* The agreement needs both zero levels settled, and the rise needs the
* levels before and after the step settled, so a fault in one mode
* leaves the other's figure measured.
set agree_ok = 1
set rise_ok = 1
if abs(fast_b - fast_a) > 20e-6
  echo "error: the fast-mode zero level still moves at 3 us"
  set agree_ok = 0
end
if abs(avg_b - avg_a) > 20e-6
  echo "error: the averaging-mode zero level still moves at 14 us"
  set agree_ok = 0
  set rise_ok = 0
end
if abs(end_b - end_a) > 20e-6
  echo "error: the output still moves at the end of the step"
  set rise_ok = 0
end

*-----------------------------------------------------------------------
* 10 to 90% rise of the zero-code step
*-----------------------------------------------------------------------
let step = end_b - avg_b
let lev10 = avg_b + 0.1 * step
let lev90 = avg_b + 0.9 * step
meas tran t10 when v(vout)=$&lev10 rise=1 from=14u
meas tran t90 when v(vout)=$&lev90 rise=1 from=14u
let rise_us = (t90 - t10) * 1e6
let step_mv = step * 1e3
let fast_mv = fast_b * 1e3
let avg_mv = avg_b * 1e3
let agree_mv = (avg_b - fast_b) * 1e3
if step < 20e-3
  echo "error: the zero-code step moves the output by $&step_mv mV only"
  set rise_ok = 0
end
if $agree_ok = 1
  echo "fast_zero_mv = $&fast_mv"
  echo "avg_zero_mv = $&avg_mv"
  echo "agree_mv = $&agree_mv"
end
if $rise_ok = 1
  echo "step_mv = $&step_mv"
  echo "rise_us = $&rise_us"
end
echo "source = extracted kited_core, other cells schematic"
.endc
.end
