pa guard detector: sensed current against the integrator's level, 0 dBm into a detuned antenna

.include spice/pa_top.sp
.include benches/package.inc
.include benches/antenna.inc

* DRIVE AND LOAD
* VSWR 3 at the phase where M3 is worst, as in the ruggedness study.
.param gdeg=225 gmag=0.5 vdet=0
vin src 0 dc 0 sin(0 0.632 2.45g)   ; 0 dBm available from 50 ohm
rsrc src rfin 50
rdc rfout 0 100k                  ; DC path for the pin, which the series C leaves floating
vmeas_out rfout ant 0

xpa rfin rfout vbat vbat_pa range vss vss_pa pa_top

* LOOP OPENED AT THE INTEGRATOR
* det is held, so the steering is fixed and the sensed current shows the drive it leaves. sns is held
* at ground, where the sensors conduct as at the detector's own level, and vsns takes their current
* with xcg's.
vdet xpa.gdet 0 {vdet}
vsns xpa.sns 0 0

.control
listing e > listing.txt
save v(rfout) v(xpa.vb_drv) v(xpa.xdrv.gb) i(vsns) @n.xpa.xguard.xcg.nsg13_hv_nmos[ids] @n.xpa.xbias.xprepc.nsg13_hv_pmos[ids]
tran 3p 25n 15n 3p
write guard_rf.raw
.endc
.end
