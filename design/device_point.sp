one stack device at its operating point, quiescent capacitances and large-signal gm

.lib cornerMOShv.lib mos_tt
.lib cornerDIO.lib dio_tt
.include diodes.lib
.param vgs=0.857 vds=1.023 vdrain=2.265 vswing=0.760

* bulk at source, as for the isolated M2 and M3 and the grounded M1
vd d 0 {vds}
vg g 0 dc {vgs} sin({vgs} {vswing} 2.45g)
xm d g 0 0 sg13_hv_nmos w=400u l=0.45u ng=40

* isolbox biased as in the stack, p-well at source and n-region at drain
vn n 0 {vds}
vsub sub 0 {vds - vdrain}
xiso 0 n sub isolbox w=40u l=17u

.control
set num_threads=1
op
let cgs = @n.xm.nsg13_hv_nmos[cgs] + @n.xm.nsg13_hv_nmos[cgsol] + @n.xm.nsg13_hv_nmos[cgb]
let cgd = @n.xm.nsg13_hv_nmos[cgdol] - @n.xm.nsg13_hv_nmos[cgd]
echo "ids = $&@n.xm.nsg13_hv_nmos[ids]"
echo "gm_small = $&@n.xm.nsg13_hv_nmos[gm]"
echo "gds = $&@n.xm.nsg13_hv_nmos[gds]"
echo "cgs = $&cgs"
echo "cgd = $&cgd"
echo "cgd_intrinsic = $&@n.xm.nsg13_hv_nmos[cgd]"
echo "cdb = $&@n.xm.nsg13_hv_nmos[cjd]"
echo "rg = $&@n.xm.nsg13_hv_nmos[rg]"
let cpw = @d.xiso.xdpwdnw.dincaparea[cd] + @d.xiso.xdpwdnw.dinneredge[cd] + @d.xiso.xdpwdnw.dinner[cd]
let cns = @d.xiso.xdnwpsub.doutcaparea[cd] + @d.xiso.xdnwpsub.doutcapcorner[cd] + @d.xiso.xdnwpsub.douter[cd]
echo "cpw = $&cpw"
echo "cns = $&cns"
tran 1p 8.1633n 0 1p
let inphase = -i(vd) * sin(2 * pi * 2.45e9 * time)
let quadrature = -i(vd) * cos(2 * pi * 2.45e9 * time)
meas tran a_in integ inphase from=4.0816n to=8.1633n
meas tran a_quad integ quadrature from=4.0816n to=8.1633n
let drive = v(g) * sin(2 * pi * 2.45e9 * time)
meas tran a_drive integ drive from=4.0816n to=8.1633n
* Cgd's displacement current is taken out of the quadrature part, so the lag left is the channel's
* own (gate resistance and non-quasi-static delay).
let gm_inphase = a_in / a_drive
let gm_quadrature = a_quad / a_drive + 2 * pi * 2.45e9 * op1.cgd
let gm = sqrt(gm_inphase^2 + gm_quadrature^2)
let lag = 180 / pi * atan(-gm_quadrature / gm_inphase)
echo "gm = $&gm"
echo "gm_inphase = $&gm_inphase"
echo "gm_lag_deg = $&lag"
meas tran id_mean avg i(vd) from=4.0816n to=8.1633n
.endc
.end
