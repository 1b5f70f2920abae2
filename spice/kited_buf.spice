*=======================================================================
* kited_buf.spice  Output buffer, PMOS-input OTA follower
*=======================================================================
* The parent cell must wire fb to out, which closes the unity-gain loop.
* The stability testbench breaks the loop at that wire.

.subckt kited_buf vdd vss vbb en_n inp fb out

*-----------------------------------------------------------------------
* Tail current, 14 bias units
*-----------------------------------------------------------------------
XMT1  tail vbb vdd vdd sg13_lv_pmos w=4u l=1u         $ bias unit copy
XMT2  tail vbb vdd vdd sg13_lv_pmos w=4u l=1u         $ bias unit copy
XMT3  tail vbb vdd vdd sg13_lv_pmos w=4u l=1u         $ bias unit copy
XMT4  tail vbb vdd vdd sg13_lv_pmos w=4u l=1u         $ bias unit copy
XMT5  tail vbb vdd vdd sg13_lv_pmos w=4u l=1u         $ bias unit copy
XMT6  tail vbb vdd vdd sg13_lv_pmos w=4u l=1u         $ bias unit copy
XMT7  tail vbb vdd vdd sg13_lv_pmos w=4u l=1u         $ bias unit copy
XMT8  tail vbb vdd vdd sg13_lv_pmos w=4u l=1u         $ bias unit copy
XMT9  tail vbb vdd vdd sg13_lv_pmos w=4u l=1u         $ bias unit copy
XMT10 tail vbb vdd vdd sg13_lv_pmos w=4u l=1u         $ bias unit copy
XMT11 tail vbb vdd vdd sg13_lv_pmos w=4u l=1u         $ bias unit copy
XMT12 tail vbb vdd vdd sg13_lv_pmos w=4u l=1u         $ bias unit copy
XMT13 tail vbb vdd vdd sg13_lv_pmos w=4u l=1u         $ bias unit copy
XMT14 tail vbb vdd vdd sg13_lv_pmos w=4u l=1u         $ bias unit copy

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
* The mirror's Vgs (0.27 V at tt) is the output level with no systematic
* offset, so it is placed mid-range rather than at the lowest Vdsat.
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
