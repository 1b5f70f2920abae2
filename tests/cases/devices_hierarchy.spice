* A top cell of two children, one of them defined elsewhere
.subckt child vdd vss a
XM1   a     a     vss   vss   sg13_lv_nmos w=1u l=1u
.ends child
.subckt top vdd vss a
Xone  vdd   vss   a     child
Xtwo  vdd   vss   a     stranger
.ends top
