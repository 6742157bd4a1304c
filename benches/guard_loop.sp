pa guard loop: small-signal path from the sensed current to the driver's gates, at the tripped point

.include spice/pa_top.sp
.include benches/package.inc

* NO DRIVE
vin src 0 dc 0
rsrc src rfin 50
rload rfout 0 50

xpa rfin rfout vbat vbat_pa range vss vss_pa pa_top

* TRIPPED OPERATING POINT
* The filter sits where the detector runs show the loop settling, and the detector carries the
* current it carries there. The filter is held through a choke, so it is held at DC and free in AC.
.param vfil=0.5 isense=1u
vfil hold 0 {vfil}
lhold hold xpa.xguard.fil 1g
isense 0 xpa.sns dc {isense} ac 1

.control
ac dec 40 1k 1g
write guard_loop.raw v(xpa.xdrv.gb) v(xpa.xguard.fil) v(xpa.sns)
.endc
.end
