* Lumped coil: inductance with its metal resistance, loss for Q = 15 at 2.45 GHz in parallel

.subckt coil a b l=5n
.param x={2*3.14159265*2.45g*l}      ; reactance at 2.45 GHz
.param rm={0.2*l/1n}                 ; 0.2 ohm per nH, the winding's DC resistance
lcoil a mid {l}
rmetal mid b {rm}
* The metal already costs Q (77 alone), so the parallel loss is what takes the whole coil to 15,
* about 18.6 times the reactance, not 15.
rloss a b {(rm*rm + x*x)/(x/15 - rm)}
.ends
