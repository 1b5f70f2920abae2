* A permitted model name with the wrong number of terminals
.subckt cell vdd vss a b
XM1   a     b     vss   sg13_lv_nmos w=1u l=1u
.ends cell
