*=======================================================================
* kited_buf.spice  Output buffer, PMOS-input OTA follower
*=======================================================================
* The parent cell must wire fb to out, which closes the unity-gain loop.
* The stability testbench breaks the loop at that wire.

.subckt kited_buf vdd vss vbb en_n inp fb out

*-----------------------------------------------------------------------
* Tail current
*-----------------------------------------------------------------------
XMT   tail vbb  vdd  vdd sg13_lv_pmos w=4u l=1u m=14    $ 14 copies of the bias unit, 38 uA at tt

*-----------------------------------------------------------------------
* Power-down
*-----------------------------------------------------------------------
* XMS sits on the drain side of the tail so the units keep the bias
* device's source voltage. Its off-state leakage at ff 85 C is set by
* drain-induced barrier lowering, so it is kept narrow.
XMS   src  en_n tail vdd sg13_lv_pmos w=4u l=0.13u      $ 45 mV drop at the ceiling, leakage
XMD   out  en_n vss  vss sg13_lv_nmos w=0.5u l=0.13u    $ parks out, low leakage

*-----------------------------------------------------------------------
* Input pair, body tied to the common source
*-----------------------------------------------------------------------
* Both sides are built from 4 um fingers. The models give a single wide
* finger a threshold up to 0.2 V higher, which starves the tail near
* 0.42 V at slow.
*
* The lv NMOS mirror loses about 0.5 of its current per volt of drain
* swing near 0.42 V (still 0.3 at l=8u) and 1 to 1.7 near 0.12 V, which
* holds the loop gain near 35 at the top of the range. The follower
* error therefore falls 9 to 12 mV from 0.12 V to 0.42 V, and the trim
* takes up its mean as part of the zero level.
XMP1  mir  inp  src  src sg13_lv_pmos w=4u l=0.3u m=40  $ weak inversion, 133 fF against the load resistance
XMP2  out  fb   src  src sg13_lv_pmos w=4u l=0.3u m=40  $ matched half

*-----------------------------------------------------------------------
* Mirror load
*-----------------------------------------------------------------------
XMN1  mir  mir  vss  vss sg13_lv_nmos w=4u l=2u m=8     $ near weak inversion, mirror pole above the UGB
XMN2  out  mir  vss  vss sg13_lv_nmos w=4u l=2u m=8     $ matched half

*-----------------------------------------------------------------------
* Wire loads
*-----------------------------------------------------------------------
Cw_tail tail vss 5f                                     $ estimated wire load
Cw_src  src  vss 5f                                     $ estimated wire load
Cw_mir  mir  vss 5f                                     $ estimated wire load
Cw_out  out  vss 5f                                     $ estimated wire load

.ends kited_buf
