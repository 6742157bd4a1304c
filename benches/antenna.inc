* ANTENNA
* A reflection of magnitude gmag at angle gdeg, at 2.45 GHz, from a series R, L and C hung from the
* node ant. The fixed 0.325 pF takes 200 ohm of reactance so the inductor stays positive for every
* angle.
.param gmag=0.5 gdeg=0
.param w0={2*3.14159265*2.45g}
.param den={1 - 2*gmag*cos(gdeg*3.14159265/180) + gmag*gmag}
.param rant={50*(1 - gmag*gmag)/den}
.param xant={100*gmag*sin(gdeg*3.14159265/180)/den}
rant ant ant1 {rant}
lant ant1 ant2 {(xant + 200)/w0}
cant ant2 0 {1/(w0*200)}

* Every deck into this load runs with Sparse, whatever the configuration's solver: with KLU two of
* the ruggedness runs found a singular operating point and stopped at their first time step.
.option sparse
