* SUPPLY AND BOND WIRES
* No decoupling on this side of the bond wires, so the IP's own decoupling is what the supply sees.
* The IP's ground is its own net behind its down-bonds, so ground bounce is simulated.
vsup sup 0 {vdd}
rsrc_bat sup sup_bat 0.1
vmeas_bat sup_bat bat_pad 0
lbond_bat bat_pad vbat 1n
rsrc_pa sup sup_pa 0.1
vmeas_pa sup_pa pa_pad 0
lbond_pa pa_pad vbat_pa 1n
lbond_vss vss 0 0.1n           ; exposed pad, ten down-bonds

* RANGE PIN
vrange range_src 0 {vrange}
rrange range_src range 1k
