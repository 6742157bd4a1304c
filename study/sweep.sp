pa high range at pin_dbm available, 2.45 GHz, until settled

.include spice/pa_top.sp
.include benches/package.inc

* DRIVE AND LOAD
.param pin_dbm=0
vin src 0 dc 0 sin(0 {2*sqrt(0.1*10**(pin_dbm/10))} 2.45g)   ; pin_dbm available from 50 ohm
rsrc src rfin 50
rload rfout 0 50

xpa rfin rfout vbat vbat_pa range vss vss_pa pa_top

.control
listing e > listing.txt
tran 3p 45n 35.2n 3p
write high.raw
.endc
.end
