* KITED output under an 80 mV supply droop at -8 dBm, codes 1000
*=======================================================================
* droop.sp  Output excursion and swing shift for a supply droop
*=======================================================================
* Integration: trapezoidal, reltol 1e-4 for the carrier runs; gear,
* reltol 1e-4 (from the configuration) for the no-RF run.
.param prf=-8 rfon=1 tap=0 trf=1.5u ten=0 zcode=8 scode=8 tramp=0 enable=1
.include spice/kited.spice
.include bench/fixture.spice
Xdut   vdd   0     rf rfpa iref en avg z3 z2 z1 z0 s3 s2 s1 s0 vout kited

* 80 mV down in 20 ns at 1.66 us, after 160 ns of carrier, held for
* 300 ns, back in 20 ns at 1.98 us
.param vdroop=80m tdroop=1.66u droop_edge=20n droop_hold=300n

.control
set num_threads=1

*-----------------------------------------------------------------------
* No RF under the same droop
*-----------------------------------------------------------------------
* Windows of 20 carrier periods end just before the droop and at the
* end of the hold.
alterparam rfon = 0
reset
save v(vout) @n.xdut.xbias.xmn1.nsg13_lv_nmos[ids]
tran 1n 2.22u 0 1n
meas tran off_before avg v(vout) from=1.6518033u to=1.66u
meas tran off_hold avg v(vout) from=1.9718033u to=1.98u
meas tran off_hold_prior avg v(vout) from=1.9468033u to=1.955u
meas tran off_min min v(vout) from=1.66u to=2.22u
meas tran off_max max v(vout) from=1.66u to=2.22u
meas tran off_cell avg @n.xdut.xbias.xmn1.nsg13_lv_nmos[ids] from=1.3u to=1.5u
let off_dip = (off_min - off_before) * 1e3
let off_rise = (off_max - off_before) * 1e3
echo "with no RF the droop moves the output between $&off_dip mV and $&off_rise mV"
set off_before = "$&off_before"
set off_hold = "$&off_hold"
set off_hold_prior = "$&off_hold_prior"
set cell_ref = "$&off_cell"

*-----------------------------------------------------------------------
* Carrier run with the droop
*-----------------------------------------------------------------------
* reset returns the save list and the options to the configuration's,
* so both are set again after it. Points are kept from 1.3 us at a
* twentieth of a carrier period, the grid of the running mean below.
alterparam rfon = 1
reset
option method=trap reltol=1e-4
save v(vout) @n.xdut.xbias.xmn1.nsg13_lv_nmos[ids]
tran 20.4918p 2.22u 1.3u 1n
meas tran rf_before avg v(vout) from=1.6518033u to=1.66u
meas tran rf_prior avg v(vout) from=1.6268033u to=1.635u
meas tran rf_hold avg v(vout) from=1.9718033u to=1.98u
meas tran rf_hold_prior avg v(vout) from=1.9468033u to=1.955u
meas tran off_nominal avg v(vout) from=1.3u to=1.5u
meas tran early_nominal avg v(vout) from=1.3u to=1.4u
meas tran late_nominal avg v(vout) from=1.4u to=1.5u
meas tran cell_nominal avg @n.xdut.xbias.xmn1.nsg13_lv_nmos[ids] from=1.3u to=1.5u

* bias as in the no-RF run and settled, output settled under the
* carrier before the droop within 1% of the swing over 25 ns
let swing_nominal = rf_before - off_nominal
let drift = abs(late_nominal - early_nominal)
let moved = abs(rf_before - rf_prior)
let cell_err = abs(cell_nominal / $cell_ref - 1)
set droop_ok = 1
if cell_err > 0.01
  echo "error: the PTAT current differs between the no-RF and carrier runs"
  set droop_ok = 0
end
if drift > 1e-4
  echo "error: the no-RF level still moves before the carrier"
  set droop_ok = 0
end
if moved > 0.01 * swing_nominal
  echo "error: the output under the carrier has not settled before the droop"
  set droop_ok = 0
end

* End of the hold
* The swing moves by 0.02% over the last 25 ns of the hold at tt, yet a
* 1 us hold left it 0.14% short of its final value after 300 ns, and at
* slow the shift read here is 16% above the settled one (extracted
* core). The figure therefore comes from settled readings at both
* supplies, and the end of the hold is only logged.
let swing_hold = rf_hold - $off_hold
let hold_moved = abs(swing_hold - rf_hold_prior + $off_hold_prior) * 1e6
let hold_shift = 10 * log10(swing_hold / (rf_before - $off_before)) * 100m / -80m
echo "at the end of the hold the swing moves $&hold_moved uV over 25 ns and has shifted by $&hold_shift dB per 100 mV"
set rf_before = "$&rf_before"
set swing_nominal = "$&swing_nominal"
set off_nominal = "$&off_nominal"

*-----------------------------------------------------------------------
* One-period running mean
*-----------------------------------------------------------------------
* On the uniform grid, the mean of the 20 points ending at each point is
* a difference of running sums. Its deviation from the level before the
* droop is scanned over every window that ends after the droop starts,
* through 220 ns after the supply is back.
linearize v(vout)
let samples = 20
let count = length(time)
let sums = avg(v(vout)) * (vector(count) + 1)
let running = (sums[samples, count - 1] - sums[0, count - 1 - samples]) / samples
let ends = time[samples, count - 1]
let deviation = (running - $rf_before) * (ends ge 1.66u)
let dip = vecmin(deviation) * 1e3
let rise = vecmax(deviation) * 1e3
let at_dip = deviation le vecmin(deviation)
let at_rise = deviation ge vecmax(deviation)
let dip_ns = (mean(at_dip * ends) / mean(at_dip) - 1.66u) * 1e9
let rise_ns = (mean(at_rise * ends) / mean(at_rise) - 1.66u) * 1e9
let excursion = -dip
if rise > excursion
  let excursion = rise
end
echo "largest dip $&dip mV in the period ending $&dip_ns ns after the droop starts"
echo "largest rise $&rise mV in the period ending $&rise_ns ns after the droop starts"
set excursion = "$&excursion"
set dip = "$&dip"
set rise = "$&rise"

*-----------------------------------------------------------------------
* Settled reading 80 mV down
*-----------------------------------------------------------------------
* The droop starts at 10 ns and holds past the end of the run, so the
* bias settles at the low supply before the carrier starts at 1.5 us.
alterparam tdroop = 10n
alterparam droop_hold = 10u
reset
option method=trap reltol=1e-4
save v(vout) @n.xdut.xbias.xmn1.nsg13_lv_nmos[ids]
tran 20p 1.66u 0 1n
meas tran rf_low avg v(vout) from=1.6518033u to=1.66u
meas tran rf_low_prior avg v(vout) from=1.6268033u to=1.635u
meas tran off_low avg v(vout) from=1.3u to=1.5u
meas tran early_low avg v(vout) from=1.3u to=1.4u
meas tran late_low avg v(vout) from=1.4u to=1.5u
meas tran cell_low avg @n.xdut.xbias.xmn1.nsg13_lv_nmos[ids] from=1.3u to=1.5u

* the same checks, with the PTAT current within 5% of the nominal
* supply's
let swing_low = rf_low - off_low
let drift_low = abs(late_low - early_low)
let moved_low = abs(rf_low - rf_low_prior)
let cell_change = abs(cell_low / $cell_ref - 1)
set low_ok = 1
if drift_low > 1e-4
  echo "error: the no-RF level at the low supply still moves before the carrier"
  set low_ok = 0
end
if moved_low > 0.01 * swing_low
  echo "error: the output under the carrier at the low supply has not settled"
  set low_ok = 0
end
if cell_change > 0.05
  echo "error: the PTAT current at the low supply is off its nominal value"
  set low_ok = 0
end

*-----------------------------------------------------------------------
* Figures
*-----------------------------------------------------------------------
* dip_mv and rise_mv are signed deviations from the level before the
* droop. The swing shift is in dB of output, which is dB of power, per
* 100 mV of supply rise, so it is positive when the swing grows with
* the supply.
let swing_shift = 10 * log10(swing_low / $swing_nominal) * 100m / -80m
let zero_shift = (off_low - $off_nominal) * 1e3
if $droop_ok = 1
  echo "excursion_mv = $excursion"
  echo "dip_mv = $dip"
  echo "rise_mv = $rise"
  if $low_ok = 1
    echo "swing_shift_db = $&swing_shift"
    echo "zero_shift_mv = $&zero_shift"
  end
end
echo "source = extracted kited_core, other cells schematic"
.endc
.end
