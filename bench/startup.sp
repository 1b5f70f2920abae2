* KITED bias start-up, enable step and supply ramps
*=======================================================================
* startup.sp  Bias start-up from enable and from supply ramps
*=======================================================================
* Integration: gear, reltol 1e-4 (from the configuration), 5 ns maximum step

*-----------------------------------------------------------------------
* Whole circuit
*-----------------------------------------------------------------------
* The bias drives its real loads: both gate networks and the vgb
* decoupling of the core, the zero DAC and the buffer tail. tramp 0
* keeps the supply up and raises enable at ten; a ramp brings the
* supply up from 0 with enable following it.
.param prf=-8 rfon=0 tap=0 trf=1u ten=0.5u zcode=8 scode=8 tramp=0 enable=1
.include spice/kited.spice
.include bench/fixture.spice
Xdut   vdd   0     rf rfpa iref en avg z3 z2 z1 z0 s3 s2 s1 s0 vout kited

.save v(vdd) v(en) v(xdut.vgb)
.save @n.xdut.xbias.xmn1.nsg13_lv_nmos[ids] @n.xdut.xbias.xmd.nsg13_lv_nmos[ids]

.control
set num_threads=1

* A bias still in its zero-current state at the end of a run has not
* started, however flat its current, and counts as the whole time left
* in the run. The cell carries 0.6 to 1.9 uA and the vgb diode 5 to
* 15 uA over the corners and crossings, and a dead cell a few nA.
let cell_floor = 0.3u
let gate_floor = 2.5u

*-----------------------------------------------------------------------
* Enable step
*-----------------------------------------------------------------------
tran 1n 3u 0 5n
let icell_a = @n.xdut.xbias.xmn1.nsg13_lv_nmos[ids]
let igate_a = @n.xdut.xbias.xmd.nsg13_lv_nmos[ids]
meas tran cell_set_a avg icell_a from=2.5u to=3u
meas tran gate_set_a avg igate_a from=2.5u to=3u
let cell90_a = 0.9 * cell_set_a
let gate90_a = 0.9 * gate_set_a
meas tran vdd_set_a find v(vdd) at=3u
let half_a = 0.5 * vdd_set_a
meas tran edge_a when v(en)=$&half_a rise=1
meas tran tcell_a when icell_a=$&cell90_a cross=last
meas tran tgate_a when igate_a=$&gate90_a cross=last
let last_a = tcell_a
if tgate_a > tcell_a
  let last_a = tgate_a
end
let start_a = (last_a - edge_a) * 1e6
if cell_set_a < cell_floor
  let start_a = (3u - edge_a) * 1e6
end
if gate_set_a < gate_floor
  let start_a = (3u - edge_a) * 1e6
end
let cell_ua = cell_set_a * 1e6
let gate_ua = gate_set_a * 1e6
echo "cell_ua = $&cell_ua"
echo "vgb_diode_ua = $&gate_ua"
echo "start_enable_us = $&start_a"
set start_enable = "$&start_a"

*-----------------------------------------------------------------------
* Supply ramps with enable high
*-----------------------------------------------------------------------
* The time counts from the supply crossing 90% of its final value, and
* a bias that is settled by then counts as 0.
alterparam tramp = 1u
alterparam ten = 0
reset
tran 1n 4u 0 5n
let icell_b = @n.xdut.xbias.xmn1.nsg13_lv_nmos[ids]
let igate_b = @n.xdut.xbias.xmd.nsg13_lv_nmos[ids]
meas tran cell_set_b avg icell_b from=3.5u to=4u
meas tran gate_set_b avg igate_b from=3.5u to=4u
meas tran vdd_set_b find v(vdd) at=4u
let cell90_b = 0.9 * cell_set_b
let gate90_b = 0.9 * gate_set_b
let sup90_b = 0.9 * vdd_set_b
meas tran edge_b when v(vdd)=$&sup90_b rise=1
meas tran tcell_b when icell_b=$&cell90_b cross=last
meas tran tgate_b when igate_b=$&gate90_b cross=last
let last_b = tcell_b
if tgate_b > tcell_b
  let last_b = tgate_b
end
let start_b = (last_b - edge_b) * 1e6
if start_b < 0
  let start_b = 0
end
if cell_set_b < cell_floor
  let start_b = (4u - edge_b) * 1e6
end
if gate_set_b < gate_floor
  let start_b = (4u - edge_b) * 1e6
end
echo "start_ramp1_us = $&start_b"
set start_ramp1 = "$&start_b"

alterparam tramp = 10u
reset
tran 2n 13u 0 5n
let icell_c = @n.xdut.xbias.xmn1.nsg13_lv_nmos[ids]
let igate_c = @n.xdut.xbias.xmd.nsg13_lv_nmos[ids]
meas tran cell_set_c avg icell_c from=12.5u to=13u
meas tran gate_set_c avg igate_c from=12.5u to=13u
meas tran vdd_set_c find v(vdd) at=13u
let cell90_c = 0.9 * cell_set_c
let gate90_c = 0.9 * gate_set_c
let sup90_c = 0.9 * vdd_set_c
meas tran edge_c when v(vdd)=$&sup90_c rise=1
meas tran tcell_c when icell_c=$&cell90_c cross=last
meas tran tgate_c when igate_c=$&gate90_c cross=last
let last_c = tcell_c
if tgate_c > tcell_c
  let last_c = tgate_c
end
let start_c = (last_c - edge_c) * 1e6
if start_c < 0
  let start_c = 0
end
if cell_set_c < cell_floor
  let start_c = (13u - edge_c) * 1e6
end
if gate_set_c < gate_floor
  let start_c = (13u - edge_c) * 1e6
end
echo "start_ramp10_us = $&start_c"
set start_ramp10 = "$&start_c"

*-----------------------------------------------------------------------
* Figure
*-----------------------------------------------------------------------
let start = $start_enable
if $start_ramp1 > start
  let start = $start_ramp1
end
if $start_ramp10 > start
  let start = $start_ramp10
end
echo "start_us = $&start"
echo "source = extracted kited_core, other cells schematic"
.endc
.end
