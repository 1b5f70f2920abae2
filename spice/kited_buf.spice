*=======================================================================
* kited_buf.spice  Output buffer, PMOS-input OTA follower
*=======================================================================
* The parent cell must wire fb to out, which closes the unity-gain loop.
* The stability testbench breaks the loop at that wire.

.subckt kited_buf vdd vss vbb en_n inp fb out

*-----------------------------------------------------------------------
* Tail current
*-----------------------------------------------------------------------
XMT   tail vbb  vdd  vdd sg13_lv_pmos w=4u l=1u m=14  $ 14 copies of the bias unit, 38 uA at tt

*-----------------------------------------------------------------------
* Power-down
*-----------------------------------------------------------------------
* XMS sits on the drain side of the tail so the units keep the bias
* device's source voltage. Its off-state leakage at ff 85 C is set by
* drain-induced barrier lowering, so it is kept narrow.
XMS   src  en_n tail vdd sg13_lv_pmos w=4u l=0.13u    $ 50 mV drop, leakage
XMD   out  en_n vss  vss sg13_lv_nmos w=0.5u l=0.13u  $ parks out, low leakage

*-----------------------------------------------------------------------
* Input pair, body tied to the common source
*-----------------------------------------------------------------------
XMP1  mir  inp  src  src sg13_lv_pmos w=40u l=0.5u    $ low Vsg for headroom, gm
XMP2  out  fb   src  src sg13_lv_pmos w=40u l=0.5u    $ matched half

*-----------------------------------------------------------------------
* Mirror load
*-----------------------------------------------------------------------
* The follower error is set by the difference between the mirror's Vgs
* (0.27 V at tt) and the output. An lv NMOS loses 0.4 to 0.6 of its
* current per volt of drain swing at any length, which holds the loop
* gain near 26, so the error runs from +7 mV at 0.12 V to -5 mV at
* 0.42 V. The mirror is placed mid-range to centre that error.
XMN1  mir  mir  vss  vss sg13_lv_nmos w=20u l=2u      $ near weak inversion, gds
XMN2  out  mir  vss  vss sg13_lv_nmos w=20u l=2u      $ matched half

*-----------------------------------------------------------------------
* Wire loads
*-----------------------------------------------------------------------
Cw_tail tail vss 5f                                   $ estimated wire load
Cw_src  src  vss 5f                                   $ estimated wire load
Cw_mir  mir  vss 5f                                   $ estimated wire load
Cw_out  out  vss 5f                                   $ estimated wire load

.ends kited_buf
