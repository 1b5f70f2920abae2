* kited_buf loop stability into 2 pF
.include spice/kited_buf.spice
.option method=gear reltol=1e-4

*-----------------------------------------------------------------------
* Supplies and bias
*-----------------------------------------------------------------------
vsup   vdd  0 {vdd}
vbias  vddb 0 {vdd}
xmb    vbb  vbb vddb vddb sg13_lv_pmos w=4u l=1u
ibias  vbb  0 2.5u

*-----------------------------------------------------------------------
* Drive
*-----------------------------------------------------------------------
vin    node 0 0.25
rin    node inp 40k
ven    ensrc 0 0
ren    ensrc en_n 10k

*-----------------------------------------------------------------------
* Buffer, loop broken at the fb wire
*-----------------------------------------------------------------------
* vprobe stands for the fb-to-out wire of the parent cell. Voltage and
* current are injected there in turn (Middlebrook double injection), so
* the loading of out by the fb gate is kept.
x1     vdd 0 vbb en_n inp fb out kited_buf
vprobe fb out dc 0 ac 1
iprobe 0  fb  dc 0 ac 0
cload  out 0 2p                      $ next-stage input

.control
set num_threads=1

* voltage injection
ac dec 50 1k 10g
let tv = -v(out)/v(fb)

* current injection
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 50 1k 10g
let ti = i(vprobe)/(1 - i(vprobe))

* loop gain, phase margin at unity gain
let tloop = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let tdb = db(tloop)
let tph = 180/pi*cph(tloop)
meas ac ugf_hz when tdb=0
meas ac ph_ugf find tph when tdb=0
let pm = 180 + ph_ugf
let ugf = ugf_hz/1e6
echo "pm_deg = $&pm"
echo "ugf_mhz = $&ugf"
echo "source = schematic"
.endc
.end
