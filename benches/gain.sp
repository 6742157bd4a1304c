pa small-signal gain at -20 dBm in both ranges

.include spice/pa_top.sp

* SUPPLY AND BOND WIRES
vsup sup 0 {vdd}
rsrc_bat sup sup_bat 0.1
vmeas_bat sup_bat bat_pad 0
lbond_bat bat_pad vbat 1n
rsrc_pa sup sup_pa 0.1
vmeas_pa sup_pa pa_pad 0
lbond_pa pa_pad vbat_pa 1n
lbond_vss vss 0 0.1n

* RANGE PIN
vrange range_src 0 {vrange}
rrange range_src range 1k

* DRIVE AND LOAD
vin src 0 dc 0 sin(0 0.0632 2.45g)  ; -20 dBm available from 50 ohm
rsrc src rfin 50
rload rfout 0 50

xpa rfin rfout vbat vbat_pa range vss pa_top

.control
save v(rfout) @n.xpa.xdrv.xcas.nsg13_hv_nmos[ids]
tran 2p 30n 20.2n 2p
let idrv = @n.xpa.xdrv.xcas.nsg13_hv_nmos[ids]
settype notype idrv
write gain_high.raw v(rfout) idrv
alter vrange dc=0
tran 2p 30n 20.2n 2p
let idrv = @n.xpa.xdrv.xcas.nsg13_hv_nmos[ids]
settype notype idrv
write gain_low.raw v(rfout) idrv
.endc
.end
