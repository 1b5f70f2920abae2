* A cell with no end
.subckt cell vdd vss a b
XM1   a     b     vss   vss   sg13_lv_nmos w=1u l=1u
