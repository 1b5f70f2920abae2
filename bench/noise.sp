* KITED output noise in both modes against the 1 dB step at -20 dBm, codes 1000
*=======================================================================
* noise.sp  Output noise and the 1 dB step at -20 dBm
*=======================================================================
* Integration: gear, reltol 1e-4 (from the configuration) for the bias
* transient; trapezoidal, reltol 1e-4 for the RF readings.
* KLU refuses .noise, so the sparse solver is named here.
.option sparse
.param prf=-20.5 rfon=0 tap=0 trf=1.5u ten=0 zcode=8 scode=8 tramp=0 enable=1
.include spice/kited.spice
.include bench/fixture.spice
Xdut   vdd   0     rf rfpa iref en avg z3 z2 z1 z0 s3 s2 s1 s0 vout kited

Inoise 0     tap   dc 0 ac 1                                  $ noise analysis input, 0 A at dc

.control
set num_threads=1

*-----------------------------------------------------------------------
* Quiescent point
*-----------------------------------------------------------------------
* An operating point can land in the bias's zero-current state, so the
* one that .noise uses must carry the PTAT and vgb diode currents that
* a transient settles to.
save @n.xdut.xbias.xmn1.nsg13_lv_nmos[ids] @n.xdut.xbias.xmd.nsg13_lv_nmos[ids]
tran 5n 2u 0 10n
meas tran cell_tran avg @n.xdut.xbias.xmn1.nsg13_lv_nmos[ids] from=1.8u to=2u
meas tran diode_tran avg @n.xdut.xbias.xmd.nsg13_lv_nmos[ids] from=1.8u to=2u
set cell_ref = "$&cell_tran"
set diode_ref = "$&diode_tran"
op
let cell_err = abs(@n.xdut.xbias.xmn1.nsg13_lv_nmos[ids] / $cell_ref - 1)
let diode_err = abs(@n.xdut.xbias.xmd.nsg13_lv_nmos[ids] / $diode_ref - 1)
let cell_ua = $cell_ref * 1e6
let diode_ua = $diode_ref * 1e6
echo "cell_ua = $&cell_ua"
echo "vgb_diode_ua = $&diode_ua"
set noise_ok = 1
if cell_err > 0.01
  echo "error: the operating point's PTAT current differs from the transient"
  set noise_ok = 0
end
if diode_err > 0.01
  echo "error: the operating point's vgb diode current differs from the transient"
  set noise_ok = 0
end

*-----------------------------------------------------------------------
* Output noise, 1 kHz to 10 MHz
*-----------------------------------------------------------------------
* At 20 points a decade, 10 kHz, 1 MHz and 10 MHz are points 20, 60
* and 80.
save all
noise v(vout) inoise dec 20 1k 10meg 1
setplot noise1
let decade = 20
let grid_err = abs(frequency[decade] / 10k - 1) + abs(frequency[3*decade] / 1meg - 1)
let grid_err = grid_err + abs(frequency[4*decade] / 10meg - 1)
if grid_err > 1e-6
  echo "error: the noise sweep misses 10 kHz, 1 MHz or 10 MHz"
  set noise_ok = 0
end
let density_10k = onoise_spectrum[decade] * 1e9
let density_1m = onoise_spectrum[3*decade] * 1e9
let density_10m = onoise_spectrum[4*decade] * 1e9
* spectrum for the datasheet's plot
wrdata noise_fast.txt onoise_spectrum
setplot noise2
let noise_uv = onoise_total * 1e6
if $noise_ok = 1
  echo "noise_uv = $&noise_uv"
  echo "density_nv_10k = $&noise1.density_10k"
  echo "density_nv_1m = $&noise1.density_1m"
  echo "density_nv_10m = $&noise1.density_10m"
end
set noise_ref = "$&noise_uv"

* Largest contributors
* ngspice cannot sort, so a script ranks the devices from the integrated
* plot and names their nets from the run's netlists.
print all > noise_totals.txt
shell tclsh $ROOT/bench/noise_rank.tcl noise_totals.txt $inputdir 10

*-----------------------------------------------------------------------
* Output noise in the averaging mode
*-----------------------------------------------------------------------
* The same quiescent check and sweep with avg high. The step below is
* read in the fast mode only: the filter carries no DC current (its one
* DC load is the buffer's gate), so its settled step is the fast mode's,
* as the averaging bench's zero-level agreement shows with no RF.
alterparam avgmode = 1
reset
op
set avg_ok = 1
let cell_err = abs(@n.xdut.xbias.xmn1.nsg13_lv_nmos[ids] / $cell_ref - 1)
let filt_err = abs(v(xdut.filt) - v(xdut.load))
if cell_err > 0.01
  echo "error: the averaging-mode operating point's PTAT current differs from the transient"
  set avg_ok = 0
end
if filt_err > 1e-3
  echo "error: the filter output differs from the load node at the operating point"
  set avg_ok = 0
end
save all
noise v(vout) inoise dec 20 1k 10meg 1
setplot noise3
* spectrum for the datasheet's plot
wrdata noise_avg.txt onoise_spectrum
let density_avg_10k = onoise_spectrum[20] * 1e9
let density_avg_100k = onoise_spectrum[40] * 1e9
let density_avg_1m = onoise_spectrum[60] * 1e9
setplot noise4
let noise_avg_uv = onoise_total * 1e6
if $avg_ok = 1
  echo "noise_avg_uv = $&noise_avg_uv"
  echo "density_avg_nv_10k = $&noise3.density_avg_10k"
  echo "density_avg_nv_100k = $&noise3.density_avg_100k"
  echo "density_avg_nv_1m = $&noise3.density_avg_1m"
end
set noise_avg_ref = "$&noise_avg_uv"
print all > noise_avg_totals.txt
shell tclsh $ROOT/bench/noise_rank.tcl noise_avg_totals.txt $inputdir 6
alterparam avgmode = 0

*-----------------------------------------------------------------------
* 1 dB step at -20 dBm
*-----------------------------------------------------------------------
* Each reading is the mean output over the last 20 carrier periods of
* 160 ns of carrier, less the no-RF level over the 200 ns before it.
* reset returns the save list and the options to the configuration's,
* so both are set again after it.
*
* Trapezoidal at reltol 1e-4 reads both levels about 4% high at tt and
* the step 1 to 2% above trapezoidal at reltol 1e-6 at every corner,
* which at tt is within the spread of the reltol 1e-6 readings
* (trapezoidal and gear). At reltol 1e-5 it read the step 5% low.
alterparam rfon = 1
set readings_ok = 1
foreach side 1 2
  if $side = 1
    set power = -20.5
  else
    set power = -19.5
  end
  alterparam prf = $power
  reset
  option method=trap reltol=1e-4
  save v(vout) @n.xdut.xbias.xmn1.nsg13_lv_nmos[ids]
  tran 20p 1.66u 0 1n
  meas tran rf_$side avg v(vout) from=1.6518033u to=1.66u
  meas tran prior_$side avg v(vout) from=1.6268033u to=1.635u
  meas tran off_$side avg v(vout) from=1.3u to=1.5u
  meas tran early_$side avg v(vout) from=1.3u to=1.4u
  meas tran late_$side avg v(vout) from=1.4u to=1.5u
  meas tran cell_$side avg @n.xdut.xbias.xmn1.nsg13_lv_nmos[ids] from=1.3u to=1.5u

  * bias as in the quiescent transient and settled, reading settled
  * within 1% of its rise over 25 ns
  let rise = rf_$side - off_$side
  let moved = abs(rf_$side - prior_$side)
  let drift = abs(late_$side - early_$side)
  let cell_err = abs(cell_$side / $cell_ref - 1)
  let rise_mv = rise * 1e3
  let moved_uv = moved * 1e6
  echo "reading at $power dBm: $&rise_mv mV above no RF, $&moved_uv uV change over the last 25 ns"
  if cell_err > 0.01
    echo "error: the PTAT current at $power dBm differs from the quiescent transient"
    set readings_ok = 0
  end
  if drift > 1e-4
    echo "error: the no-RF level still moves before the carrier at $power dBm"
    set readings_ok = 0
  end
  if moved > 0.01 * abs(rise)
    echo "error: the reading at $power dBm has not settled"
    set readings_ok = 0
  end
  set rise_$side = "$&rise"
end

*-----------------------------------------------------------------------
* Figures
*-----------------------------------------------------------------------
* The level at -20 dBm is the geometric mean of the two readings, which
* is exact for an output that follows any power of the input power.
if $readings_ok = 1
  let above_20 = sqrt($rise_1 * $rise_2) * 1e3
  let step_1db = ($rise_2 - $rise_1) * 1e6
  echo "above_20_mv = $&above_20"
  echo "step_1db_uv = $&step_1db"
  if $noise_ok = 1
    let ratio = step_1db / $noise_ref
    echo "ratio = $&ratio"
  end
  if $avg_ok = 1
    let ratio_avg = step_1db / $noise_avg_ref
    echo "ratio_avg = $&ratio_avg"
  end
end
echo "source = extracted kited_core, other cells schematic"
.endc
.end
