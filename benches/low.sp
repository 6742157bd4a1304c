pa low range at 0 dBm available at 2.45 GHz, and its drop from the high range

.include spice/pa_top.sp
.include benches/package.inc

* DRIVE AND LOAD
vin src 0 dc 0 sin(0 0.632 2.45g)   ; 0 dBm available from 50 ohm
rsrc src rfin 50
rload rfout 0 50

xpa rfin rfout vbat vbat_pa range vss vss_pa pa_top

.control
save v(rfout) i(vmeas_pa) i(vmeas_bat)
tran 3p 45n 35.2n 3p
write low_high.raw v(rfout)
alter vrange dc=0
tran 3p 45n 35.2n 3p
write low.raw v(rfout) i(vmeas_pa) i(vmeas_bat)
.endc
.end
