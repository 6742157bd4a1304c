* SUPPLY AND BOND WIRES
* No decoupling on this side of the bond wires, so the IP's own decoupling is what the supply sees.
vsup sup 0 {vdd}
rsrc_bat sup sup_bat 0.1
vmeas_bat sup_bat bat_pad 0
lbond_bat bat_pad vbat 1n
rsrc_pa sup sup_pa 0.1
vmeas_pa sup_pa pa_pad 0
lbond_pa pa_pad vbat_pa 1n

* GROUND BONDS
* The exposed pad's ten down-bonds are split between the two ground ports, six for the stack and the
* output match, which carry the load's return current, and four for the driver, its termination and
* the bias. Both groups land on the paddle, which reaches the board's ground through its solder and
* vias, so ground bounce is simulated and the two ports meet only there.
lbond_vss_pa vss_pa paddle 0.167n   ; six down-bonds of 1 nH
lbond_vss vss paddle 0.25n          ; four down-bonds
* The paddle's return is common to both ports, so the stack's current through it still moves the
* driver's ground. The stability bench reads K at 0 and 30 pH as well, the datasheet's range.
lpaddle paddle 0 20p                ; paddle to the board's ground plane

* RANGE PIN
vrange range_src 0 {vrange}
rrange range_src range 1k
