pa power-up: the cell connects with a 1 ns edge while 0 dBm of drive is present

.include spice/pa_top.sp

* SUPPLY AND BOND WIRES
* The package of the other benches, with the cell switched on at 1 ns. The range pin is high from
* the start, because the radio's logic domain can be up before the cell is connected.
vsup sup 0 dc 0 pwl(0 0 1n 0 2n {vdd})
rsrc_bat sup sup_bat 0.1
vmeas_bat sup_bat bat_pad 0
lbond_bat bat_pad vbat 1n
rsrc_pa sup sup_pa 0.1
vmeas_pa sup_pa pa_pad 0
lbond_pa pa_pad vbat_pa 1n
lbond_vss_pa vss_pa paddle 0.167n
lbond_vss vss paddle 0.25n
lpaddle paddle 0 20p
vrange range_src 0 {vrange}
rrange range_src range 1k

* DRIVE AND LOAD
vin src 0 dc 0 sin(0 0.632 2.45g)   ; 0 dBm available from 50 ohm
rsrc src rfin 50
rload rfout 0 50

xpa rfin rfout vbat vbat_pa range vss vss_pa pa_top

* RUN
* The stress is read on every MOS terminal, so the run keeps those and the cell's node alone. With
* every node kept, each corner's record was 0.67 GB.
.control
listing e > listing.txt
save v(vbat)
shell PYTHONPATH=$ROOT python3 -m measure.saves listing.txt saves.txt
save `cat saves.txt`
tran 5p 200n 0 5p
write powerup.raw
.endc
.end
