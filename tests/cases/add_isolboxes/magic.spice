* cell, extracted by Magic
.subckt cell a b vss
X0 b g a a sg13_hv_nmos w=10u l=0.45u
Cw0 a b 1e-15
.ends cell
