pa driver with its interstage, high range, stepped drive, loaded by the stack and the output match

.include spice/pa_top.sp
.include benches/package.inc

* DRIVE
.include benches/model_steps.inc
bsrc src 0 v = 0.6325 * v(lev) * sin(2 * 3.14159265 * 2.45g * time)
rsrc src rfin 50
rload rfout 0 50

xpa rfin rfout vbat vbat_pa range vss vss_pa pa_top

.control
save v(src) v(xpa.g1) v(vss_pa) v(sup_bat) i(vmeas_bat) v(lev)
tran 3p 106n 0 3p
write driver_high.raw
.endc
.end
