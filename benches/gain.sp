pa small-signal gain at -20 dBm in both ranges

.include spice/pa_top.sp
.include benches/package.inc

* DRIVE AND LOAD
vin src 0 dc 0 sin(0 0.0632 2.45g)  ; -20 dBm available from 50 ohm
rsrc src rfin 50
rload rfout 0 50

xpa rfin rfout vbat vbat_pa range vss vss_pa pa_top

.control
save v(rfout) @n.xpa.xdrv.xcas.nsg13_hv_nmos[ids]
tran 3p 30n 20.2n 3p
let idrv = @n.xpa.xdrv.xcas.nsg13_hv_nmos[ids]
settype notype idrv
write gain_high.raw v(rfout) idrv
alter vrange dc=0
tran 3p 30n 20.2n 3p
let idrv = @n.xpa.xdrv.xcas.nsg13_hv_nmos[ids]
settype notype idrv
write gain_low.raw v(rfout) idrv
.endc
.end
