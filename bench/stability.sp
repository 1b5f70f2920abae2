* KITED output buffer loop gain into 2 pF
*=======================================================================
* stability.sp  Buffer loop gain and phase margin
*=======================================================================
* Integration: gear, reltol 1e-4 (from the configuration) for the bias
* transient; the loop gain is a small-signal AC run.

.param vload = 0.27

*-----------------------------------------------------------------------
* Supply, reference and enable
*-----------------------------------------------------------------------
Vsup   vsup   0      {vdd}
Rsup   vsup   vdd    1                                   $ supply source and bond wire
Vrefm  iref   irs    0
Iref   irs    0      1u
Rrefo  irs    0      10meg
Ven    ven    0      dc {vdd} pwl(0 0 0.2u 0 {0.2u + 1n} {vdd})
Ren    ven    en     1k

*-----------------------------------------------------------------------
* Bias and buffer, loop broken at the fb wire
*-----------------------------------------------------------------------
* Vprobe stands for the fb-to-out wire of the parent cell. Voltage and
* current are injected there (Middlebrook double injection) in two equal
* copies, so one AC run gives both and the loading of out by the fb
* gate is kept.
Xbias  vdd    0      iref en en_n vgb vbc vbz vbb vbt kited_bias
Xbuf   vdd    0      vbb en_n inp fb out kited_buf
Vprobe fb     out    dc 0 ac 1
Cload  out    0      2p                                  $ next-stage input

Xbias2 vdd    0      iref2 en en_n2 vgb2 vbc2 vbz2 vbb2 vbt2 kited_bias
Xbuf2  vdd    0      vbb2 en_n2 inp2 fb2 out2 kited_buf
Vprob2 fb2    out2   dc 0
Iprob2 0      fb2    dc 0 ac 1
Cload2 out2   0      2p

Vrefm2 iref2  irs2   0
Iref2  irs2   0      1u
Rrefo2 irs2   0      10meg

* The load node drives inp through the swing DAC resistance (R_L near
* 80 kohm at mid code), which the input pair's gate capacitance sees.
Vin    node   0      {vload}
XRl    node   inp    0    rhigh w=1u l=58u
Cw_ld  inp    0      15f                                 $ estimated wire load
XRl2   node   inp2   0    rhigh w=1u l=58u
Cw_ld2 inp2   0      15f

* bias loads on the other outputs
XCvgb  vgb    0      cap_cmim w=26u l=26u
XCvbz  vbz    vdd    cap_cmim w=8.2u l=8.2u
XCvgb2 vgb2   0      cap_cmim w=26u l=26u
XCvbz2 vbz2   vdd    cap_cmim w=8.2u l=8.2u

.control
set num_threads=1

*-----------------------------------------------------------------------
* Bias from a transient
*-----------------------------------------------------------------------
* Each AC run starts from an operating point, whose tail bias and PTAT
* current are checked against the transient, so that a bias stuck in
* its zero-current state cannot give a margin.
save @n.xbuf.xmt.nsg13_lv_pmos[ids] @n.xbias.xmb.nsg13_lv_pmos[ids] @n.xbias.xmn1.nsg13_lv_nmos[ids]
tran 2n 2u 0 10n
meas tran tail_tran avg @n.xbuf.xmt.nsg13_lv_pmos[ids] from=1.8u to=2u
meas tran diode_tran avg @n.xbias.xmb.nsg13_lv_pmos[ids] from=1.8u to=2u
meas tran cell_tran avg @n.xbias.xmn1.nsg13_lv_nmos[ids] from=1.8u to=2u
let tail_ua = tail_tran * 1e6
echo "tail_ua = $&tail_ua"
set diode_ref = "$&diode_tran"
set cell_ref = "$&cell_tran"

*-----------------------------------------------------------------------
* Loop gain at three load levels
*-----------------------------------------------------------------------
set pm_worst = 1000
set ugf_worst = 1e12
set bias_ok = 1
set levels = ( 0.12 0.27 0.42 )
foreach level $levels
  alterparam vload = $level
  reset
  op
  let diode_err = abs(@n.xbias.xmb.nsg13_lv_pmos[ids] / $diode_ref - 1)
  let cell_err = abs(@n.xbias.xmn1.nsg13_lv_nmos[ids] / $cell_ref - 1)
  if diode_err > 0.01 or cell_err > 0.01
    echo "error: the operating point's bias differs from the transient"
    set bias_ok = 0
  end

  ac dec 40 1k 1g
  let tv = -v(out)/v(fb)
  let ti = i(vprob2)/(1 - i(vprob2))
  let tloop = (tv*ti - 1)/(tv + ti + 2)
  let tdb = db(tloop)
  let tph = 180/pi*cph(tloop)
  meas ac ugf_at when tdb=0
  meas ac ph_at find tph when tdb=0
  let pm_at = 180 + ph_at
  let ugf_at_mhz = ugf_at / 1e6
  echo "pm_deg_at_$level = $&pm_at"
  echo "ugf_mhz_at_$level = $&ugf_at_mhz"
  if pm_at < $pm_worst
    set pm_worst = "$&pm_at"
  end
  if ugf_at_mhz < $ugf_worst
    set ugf_worst = "$&ugf_at_mhz"
  end
end

*-----------------------------------------------------------------------
* Figures, worst of the three levels
*-----------------------------------------------------------------------
if $bias_ok = 1
  echo "pm_deg = $pm_worst"
  echo "ugf_mhz = $ugf_worst"
end
echo "source = schematic"
.endc
.end
