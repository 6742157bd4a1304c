pa high range, 0 dBm available at 2.45 GHz, until settled

.include spice/pa_top.sp

* SUPPLY AND BOND WIRES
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

* DRIVE AND LOAD
vin src 0 dc 0 sin(0 0.632 2.45g)   ; 0 dBm available from 50 ohm
rsrc src rfin 50
rload rfout 0 50

xpa rfin rfout vbat vbat_pa range vss pa_top

.control
listing e > listing.txt
tran 2p 45n 35.2n 2p
write high.raw
.endc
.end
