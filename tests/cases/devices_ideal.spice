* Ideal elements and a kit device outside the list
.subckt cell vdd vss a b
Vb    b     vss   0.5
Eamp  a     vss   b     vss   10
Rl    a     vss   10k
XQ1   a     b     vss   npn13G2 Nx=1
Bsrc  a     vss   v = 0.1
.ends cell
