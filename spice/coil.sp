* Lumped coil: inductance with its metal resistance, loss for Q = 15 at 2.45 GHz in parallel

.subckt coil a b l=5n
lcoil a mid {l}
rmetal mid b {0.2*l/1n}              ; 0.2 ohm per nH, the winding's DC resistance
rloss a b {15*2*3.14159265*2.45g*l}  ; Q = 15 at 2.45 GHz, in parallel so the DC path stays 0.2 ohm/nH
.ends
