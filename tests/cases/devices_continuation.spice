* Instances written over continuation lines, the model on the second
.subckt cell vdd vss a b
XR1   a     b
+     vss   rppd  w=1u l=10u
XM1   a     b     vss
+     vss
+     sg13_lv_pmos w=1u l=1u
.ends cell
