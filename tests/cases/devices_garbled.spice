* A wire load with no value
.subckt cell vdd vss a b
XM1   a     b     vss   vss   sg13_lv_nmos w=1u l=1u
Cw_a  a     vss
.ends cell
