* Extractor ties: one on a floating net, one on a device net
.subckt cell vdd vss a b
XM1   a     b     vss   vss   sg13_lv_nmos w=1u l=1u
Cw0   a     flt   0.1f
Rfloat0 flt 0 1e15
Rfloat1 a   0 1e15
.ends cell
