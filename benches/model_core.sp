stack core with stepped drive at g1, loaded by the output match into 50 ohm

.include benches/package.inc

* DRIVE
* As in the core bench, a current source with the driver cascode's output resistance, into the
* interstage. The 0 dBm level, 3.11 mA, gives g1 the fundamental it has in the whole amplifier at
* tt.
.include benches/model_steps.inc
.param drive = 3.11m
bdrv vbat drv_out i = {drive} * v(lev) * sin(2 * 3.14159265 * 2.45g * time)
rdrv drv_out vbat 2k
xist drv_out g1 vbat vbat_core vss_pa pa_interstage
xbias vbat range vb_drv vb_drv_sw vcas vg1 gth gdet glim vss pa_bias

* CORE AND LOAD
vsns sns vss_pa dc 0.45                        ; stands in for the guard's input
xcore g1 d3 vbat_core vg1 sns vss_pa stack_core
xout d3 rfout vbat_pa vss_pa pa_output_match
rload rfout 0 50

.control
save v(g1) v(xcore.d1) v(xcore.d2) v(d3) v(vss_pa) v(rfout) v(sup_pa) i(vmeas_pa) v(lev)
tran 3p 106n 0 3p
write core.raw
.endc
.end
