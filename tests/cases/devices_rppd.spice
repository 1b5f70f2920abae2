* One p+ poly resistor among permitted devices
.subckt cell vdd vss a b
XM1   a     b     vss   vss   sg13_lv_nmos w=1u l=1u       $ permitted
XR1   a     b     vss   rppd  w=1u l=10u                   $ outside the list
XR2   b     vss   vss   rhigh w=1u l=10u                   ; permitted
XC1   a     vss   cap_cmim w=5u l=5u
Cw_a  a     vss   5f                                       $ estimated wire load
.ends cell
