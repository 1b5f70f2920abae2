* A cell that brings its own device model
.subckt cell vdd vss a b
.model dfast d is=1e-14
XM1   a     b     vss   vss   sg13_lv_nmos w=1u l=1u
.ends cell
