* kited_buf follower error, supply and power-down current
*=======================================================================
* buf_dc.sp  Buffer follower error and power-down current
*=======================================================================
.include spice/kited_buf.spice
.option method=gear reltol=1e-4

*-----------------------------------------------------------------------
* Supplies
*-----------------------------------------------------------------------
vsup   vdd  0 {vdd}
vbias  vddb 0 {vdd}

*-----------------------------------------------------------------------
* Bias block model
*-----------------------------------------------------------------------
* The bias block pulls vbb to vdd when disabled. Its current source is
* stepped to zero and a pull-up driven by the enable complement holds vbb.
xmb    vbb  vbb vddb vddb sg13_lv_pmos w=4u l=1u
ibias  vbb  0 pwl(0 2.5u 530u 2.5u 530.001u 0)
xmpu   vbb  enp vddb vddb sg13_lv_pmos w=1u l=0.13u
venp   enpsrc 0 pwl(0 {vdd} 530u {vdd} 530.001u 0)
renp   enpsrc enp 10k

*-----------------------------------------------------------------------
* Drive
*-----------------------------------------------------------------------
* input ramp 0.1 V to 0.6 V at 1 mV/us, then back to mid-range
vin    node 0 pwl(0 0.1 10u 0.1 510u 0.6 520u 0.25)
rin    node inp 40k
ven    ensrc 0 pwl(0 0 530u 0 530.001u {vdd})
ren    ensrc en_n 10k

*-----------------------------------------------------------------------
* Buffer in unity gain, next-stage load
*-----------------------------------------------------------------------
x1     vdd 0 vbb en_n inp out out kited_buf
cload  out 0 2p

.control
set num_threads=1
tran 0.2u 630u 0 0.5u

* follower error against the load node, mV
let err = 1000*(v(out) - v(node))
let idd = -1e6*i(vsup)
let ipd = -1e9*i(vsup)
meas tran err_120 find err when v(node)=0.12 rise=1
meas tran err_250 find err when v(node)=0.25 rise=1
meas tran err_370 find err when v(node)=0.37 rise=1
meas tran err_420 find err when v(node)=0.42 rise=1
meas tran err_470 find err when v(node)=0.47 rise=1

* supply current, enabled and powered down
meas tran idd_on find idd at=150u
meas tran ipd_off avg ipd from=620u to=630u
meas tran out_off find v(out) at=630u

* The error already carries the finite loop gain, so the ceiling is taken
* where it falls a further 3 mV below its value at 0.42 V.
let floor = err_420 - 3
meas tran ceiling_v find v(node) when err=floor fall=1 from=330u to=510u

echo "err_mv_120 = $&err_120"
echo "err_mv_250 = $&err_250"
echo "err_mv_370 = $&err_370"
echo "err_mv_420 = $&err_420"
echo "err_mv_470 = $&err_470"
echo "idd_ua = $&idd_on"
echo "ipd_na = $&ipd_off"
echo "ceiling_v = $&ceiling_v"
.endc
.end
