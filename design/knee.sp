one stack device, gate voltage for 30 mA at the knee and in saturation, ss at 85 C

.lib cornerMOShv.lib mos_ss
.temp 85
vd d 0 0.25
vg g 0 1.0
xm d g 0 0 sg13_hv_nmos w=400u l=0.45u ng=40

.control
set num_threads=1
dc vg 0.5 2.5 0.005
let id = -i(vd)
meas dc vgs_knee when id=30m
alter vd 1.0
dc vg 0.5 2.5 0.005
let id = -i(vd)
meas dc vgs_saturated when id=30m
.endc
.end
