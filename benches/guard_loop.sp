pa guard loop: small-signal path from the sensed current to the driver's gates, at the tripped point

.include spice/pa_top.sp
.include benches/package.inc

* NO DRIVE
vin src 0 dc 0
rsrc src rfin 50
rload rfout 0 50

xpa rfin rfout vbat vbat_pa range vss vss_pa pa_top

* TRIPPED OPERATING POINT
* det sits where the detector runs show the loop settling, and the detector carries the
* current it carries there. det is held through a choke, so it is held at DC and free in AC. With
* det's 0.13 pF the choke resonates near 14 Hz, far under the sweep.
.param vdet=1.2 isense=5u
vdet hold 0 {vdet}
lhold hold xpa.gdet 1e9
isense 0 xpa.sns dc {isense} ac 1

.control
ac dec 40 10k 1g
write guard_loop.raw v(xpa.xdrv.gb) v(xpa.gdet) v(xpa.sns)
.endc
.end
