* Three fingers of one device, one of them written with drain and source
* swapped, one other device and two wiring capacitors
.subckt cell vdd vss a b
X0 a g vss vss sg13_lv_nmos ad=1p pd=4u as=2p ps=8u w=2u l=1u pre_layout=0
X1 vss g a vss sg13_lv_nmos ad=2p pd=8u as=1p ps=4u w=2u l=1u pre_layout=0
X2 a g vss vss sg13_lv_nmos ad=4q pd=10u as=2p ps=8u w=2u l=1u pre_layout=0
X3 b a vdd vdd sg13_lv_pmos ad=1p pd=4u as=1p ps=4u w=3u l=1u pre_layout=0
Cw0 a vss 1.5f
Cw1 a b 0.25f
.ends cell
