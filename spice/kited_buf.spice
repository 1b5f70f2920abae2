*=======================================================================
* kited_buf.spice  Output buffer, PMOS-input OTA follower
*=======================================================================
* The parent cell must wire fb to out, which closes the unity-gain loop.
* The stability testbench breaks the loop at that wire.

.subckt kited_buf vdd vss vbb en_n inp fb out

*-----------------------------------------------------------------------
* Tail current
*-----------------------------------------------------------------------
* The tail is a copy of the reference, so it does not grow with the
* PTAT current at the fast corner. Nine units hold the phase margin
* (the pair and the mirror both run in weak inversion, so the mirror
* pole moves with the unity-gain frequency) and leave the rise time to
* the load node.
XMT   tail vbb  vdd  vdd sg13_lv_pmos w=4u l=1u m=9     $ 9 copies of the bias unit, 22.5 uA at tt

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
* The gate of XMP1 couples inp to src behind the load resistance, which
* puts a pole near the unity-gain frequency, so the pair is kept short.
* At 0.13 um its threshold leaves too little headroom at slow.
*
* The mirror's drain voltages differ by the output level, so the error
* falls 12 to 14 mV from 0.12 V to 0.42 V. The three extra fingers on
* the output side put its zero at 0.37 V at slow, where the -5 dBm output
* lies, and the trim takes up the rest at the zero level.
XMP1  mir  inp  src  src sg13_lv_pmos w=4u l=0.25u m=40 $ weak inversion, 100 fF against the load resistance
XMP2  out  fb   src  src sg13_lv_pmos w=4u l=0.25u m=43 $ 43:40 centres the error at 0.37 V, slow

*-----------------------------------------------------------------------
* Mirror load
*-----------------------------------------------------------------------
XMN1  mir  mir  vss  vss sg13_lv_nmos w=4u l=1.2u m=8   $ weak inversion, mirror pole near 7 x UGB
XMN2  out  mir  vss  vss sg13_lv_nmos w=4u l=1.2u m=8   $ matched half

*-----------------------------------------------------------------------
* Wire loads
*-----------------------------------------------------------------------
Cw_tail tail vss 5f                                     $ estimated wire load
Cw_src  src  vss 5f                                     $ estimated wire load
Cw_mir  mir  vss 5f                                     $ estimated wire load
Cw_out  out  vss 5f                                     $ estimated wire load

.ends kited_buf
